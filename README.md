# gabramp

gabramp is a self-calibrating ramp generator for the column-parallel single-slope ADCs of a large CMOS image
sensor, on SKY130 at transistor level. The ramp falls from VH = 1.3 V to VL = 0.5 V in 1024 codes of 8 ns
(125 MHz column counter), so the slope is 97.66 mV/µs and one LSB is 781.25 µV. A background loop samples the
ramp's far end every period and trims the frequency f0 of a VCO that clocks a switched-capacitor V-I converter,
so I_REF = (Vref − VCM)·f0·C01 and the slope I_REF/C1 holds at every corner. It runs from 1.71 to 1.89 V and from
−20 to 85 °C.

## Block diagram

```
 CLK 125 MHz ─► seq (SystemVerilog) ─► kit buffers ─► switches of every block
                                   ┌────────────── VFB ◄───────────────────────────┐
 VREF, VCM ─► vi ◄─ PH1/PH2 ◄─ vco (current-starved ring, non-overlapping phases)  │
              C01 = 122 fF, OTA holds X at VCM, cascode mirror, RC low-pass         │
                 │ VB0F, VB1F                                                       │
 VH ────────► integrator: two-stage Miller op-amp, C1 = 10 pF, regulated-cascode   │
              PMOS mirror steered by RUN                                            │
                 │ RAMP                                                            │
              column ladder 10 × (200 Ω, 2 pF), 8 comparators at the end           │
                 │ SENSE                                                           │
 VL, VR ────► erramp: two-stage OTA, C2 (sample), C3 (offset), C4 (transfer) ──────┘
 VPRE ─────► preset switch onto VFB during power-up
```

## Blocks and ports

Every block is one hand-written SPICE subcircuit in `blocks/`. Control lines are 0/VDD logic levels from kit
cells (sky130_fd_sc_hd) placed in the top level. A block that needs the complement of a control line gets it as
a port of its own (suffix `B`, active low), driven by a kit inverter in the top level.

Bias currents flow out of `bias` into the `IB` pin of each block, where a diode-connected NMOS of the block
receives them, so every `IB` pin sits near 0.5 to 0.7 V.

| block | ports (in order) | function | current budget |
|---|---|---|---|
| `bias` | VDD VSS IB_INT IB_ERR IB_VI IB_VCO | self-biased beta multiplier with start-up, sources 10 µA into each output | ≤ 50 µA |
| `vi` | VDD VSS VREF VCM PH1 PH1B PH2 PH2B IB VB0F VB1F X | C01 toggles between VREF (PH1) and X (PH2), an OTA holds X at VCM through an NMOS sink, NMOS copy into a wide-swing PMOS cascode reference, RC low-pass to VB0F and VB1F; X is brought out for the noise and loop benches only | ≤ 80 µA |
| `integrator` | VDD VSS VH VB0F VB1F RST RSTB RUN RUNB IB RAMP | summing node held at VH, C1 = 10 pF from the summing node to RAMP, RST shorts C1, mirror current steered into the summing node during RUN and into a buffered dump node near VH otherwise | ≤ 500 µA |
| `erramp` | VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB VPRE IB VFB | two-stage OTA with NMOS input at VR, C2 from SENSE (through TRK) to the island, C3 from the island to VR, C4 from the island to VFB, hold capacitor on VFB | ≤ 120 µA |
| `vco` | VDD VSS VFB IB PH1 PH1B PH2 PH2B | five-stage current-starved ring, f0 rises with VFB, two non-overlapping phases and their complements | ≤ 150 µA |
| `gabramp` | see `blocks/gabramp.spice` | the top level: the blocks and the kit buffers on every control line | ≤ 1.2 mA |

Reference inputs at the top level: VH = 1.3 V, VL = 0.5 V, VREF = 1.3 V, VCM = 0.5 V, VPRE the preset. VR is
tied to VH in the top level, never to VREF, whose pin carries C01's charge pulses.

## Using it

| what | command |
|---|---|
| set up and run the main job, the whole circuit at any condition | `make ramp CORNER=ss VDD=1.71 TEMP=-20 PASSIVES=high` |
| run the tests | `make test` |
| one bench at one sign-off corner | `make bench BENCH=int_ac SIGNOFF_CORNER=ss_cold` |
| ramp noise at tt and ss_hot | `make noise` |
| the whole sign-off, as CI runs it | `make signoff` |
| plots of the last tt ramp run | `make plots` |

`make ramp` prints the figures of the ramp bench, among them `end_error_mv`, `inl_lsb` and `dnl_lsb`. Targets
that are not built yet (`lock`, `extract`, `model-check`, `logic`, `datasheet`) say so and fail.

The project needs these tools on PATH: ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus
Verilog, Verilator (lint), Python 3 with NumPy and pytest (matplotlib for `make plots`), the SKY130 PDK under
`PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Its verdict is its
last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## How the ramp bench works

`ramp` is a command bench (`scripts/ramp.py`). At each corner it first runs the blocks that the preset needs:
a VCO sweep of f0 against VFB (which also prints the sign of K), and two runs of the whole circuit's first period
with VFB held at VPRE, a few percent either side of 10 MHz, which give V_end per hertz and its intercept. From
these it presets VPRE for V_end = VL. It then runs the whole circuit from a supply ramp: the sequencer in Icarus
through ngspice's `d_cosim`, every reference and the clock through a real source impedance with real edges,
power-up, one calibrate period and one measured ramp into the column ladder and its eight comparator input
pairs. The end error is SENSE at the instant AZ opens at the second code-1024 edge, less VL. INL and DNL come from
SENSE sampled at the 1024 code edges of the second ramp (end-point line, LSB = 0.78125 mV). The supply current is
the mean over one whole period.

`ramp_step` is the same run with the preset moved so that the first ramp ends about 20 mV from VL. The loop must
cut that error at least threefold in one calibrate period.

## Results

RESULTS_TABLE
