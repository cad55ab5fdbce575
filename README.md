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

## Sequence

`rtl/seq.sv` runs every period from the 125 MHz column clock. Its counts are parameters.

| phase | cycles | switches |
|---|---|---|
| power-up, once | 512 | PRE connects VPRE to VFB (it opens one cycle before the end); RST, AZ and TRK closed |
| reset and auto-zero | 128 | RST shorts C1; AZ holds the error amplifier in unity gain; TRK charges C2 to SENSE |
| hold | 16 | RST open; AZ and TRK closed |
| ramp | 12 + 1024 | RUN steers I_REF into the summing node; `code0` marks cycle 12; AZ opens at the code-1024 edge, TRK one cycle later |
| calibrate | 64 | XFR for 56 cycles from the second cycle: C2's near plate to VL, the OTA output to VFB |

One period is 1244 cycles (9.95 µs), and `ready` rises after 16 periods. In the transistor runs the sequencer runs
in Icarus through ngspice's `d_cosim`, and each bridge drives a kit buffer (`sky130_fd_sc_hd__buf_2` and `__inv_2`
in `blocks/gabramp.spice`), never an analog node.

## Using it

| what | command |
|---|---|
| set up and run the main job, the whole circuit at any condition | `make ramp CORNER=ss VDD=1.71 TEMP=-20 PASSIVES=high` |
| the block runs alone (preset, K/f0, loop gain) at any condition | `make loop-gain CORNER=ff VDD=1.89 TEMP=85 PASSIVES=high` |
| the whole-circuit testbench alone from a preset | `make whole VPRE=0.79` |
| the whole circuit from f0 25 % off, both signs, twelve periods | `make lock` |
| run the tests | `make test` |
| one bench at one sign-off corner | `make bench BENCH=int_ac SIGNOFF_CORNER=ss_cold` |
| ramp noise at tt and ss_hot | `make noise` |
| the whole sign-off, as CI runs it | `make signoff` |
| plots of the last tt ramp run | `make plots` |

`make ramp` prints the figures of the ramp bench, among them `end_error_mv`, `inl_lsb` and `dnl_lsb`. The
whole-circuit testbench is the plain deck `benches/gabramp_tb.sp` (references, clock, the sequencer's bridges,
the top level and the column load), and `make whole` runs it alone with the corner's header and the compiled
sequencer in `build/ramp/`. `make lock` writes each period's end error, VFB and f0 to `build/lock/*/lock.csv`.
Targets that are not built yet (`extract`, `model-check`, `logic`, `datasheet`) say so and fail.

The project needs these tools on PATH: ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus
Verilog, Verilator (lint), Python 3 with NumPy and pytest (matplotlib for `make plots`), the SKY130 PDK under
`PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Its verdict is its
last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## How the ramp bench works

`ramp` is a command bench (`scripts/ramp.py`). At each corner it first runs, side by side, the blocks that the
preset needs: a VCO sweep of f0 against VFB (`benches/vco_sweep.sp` at nine VFB, which also gives the sign of K),
the error amplifier's one-period transfer deck (`err_xfr`, for the signed transfer gain), and the forward path
(`benches/forward.sp`: bias, vi, integrator, the column load and C2, with the sequencer's RST and RUN, clocked by
the bench at 9.6 and 10.4 MHz), which gives V_end per hertz and its intercept. From these it presets VPRE for
V_end = VL, reading the sweep through a monotone cubic, and prints the loop gain L, the product of the transfer
gain, K and V_end per hertz. It then runs the whole circuit from a supply ramp: the sequencer in Icarus
through ngspice's `d_cosim`, every reference and the clock through a real source impedance with real edges,
power-up, one calibrate period and one measured ramp into the column ladder and its eight comparator input
pairs. The end error is SENSE at the instant AZ opens at the second code-1024 edge, less VL. INL and DNL come from
SENSE sampled at the 1024 code edges of the second ramp (end-point line, LSB = 0.78125 mV). The supply current is
the mean over one whole period.

`ramp_step` is the same run with the preset moved so that the first ramp ends about 20 mV from VL. The loop must
cut that error at least threefold in one calibrate period.

## Results

All figures are from the schematic (every block simulated from its SPICE netlist, no layout extracted yet), from
one run of `signoff run signoff/gabramp.toml`. The figures of `ramp` and `ramp_step` come from whole-circuit
transients, the noise from a `.noise` estimate at a mid-ramp operating point.

| row (specification's limit) | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| end error, mV (≤ 2.0; stretch ≤ 0.5) | 0.258 | 0.017 | 0.271 | 0.284 | `ramp` |
| INL, LSB (≤ 1) | 0.105 | 0.078 | 0.083 | 0.121 | `ramp` |
| DNL, LSB (≤ 0.25) | 0.013 | 0.053 | 0.055 | 0.022 | `ramp` |
| supply current, mA (≤ 1.2 at tt) | 0.357 | 0.282 | 0.358 | 0.479 | `ramp` |
| ramp noise, µVrms (≤ 150; stretch ≤ 100), .noise estimate | 94.4 | | 103.0 | | `noise` |
| integrator phase margin, deg (≥ 55), worst over RAMP = 0.5, 0.9, 1.3 V | 86.8 | 87.4 | 90.3 | 74.8 | `int_ac` |
| error amplifier phase margin, deg (≥ 55) | 65.6 | 65.6 | 65.9 | 64.3 | `err_ac` |
| V-I loop phase margin, deg (≥ 55) | 59.6 | 59.4 | 60.1 | 59.0 | `vi_ac` |
| mirror regulator phase margin, deg (≥ 55) | 86.6 | 87.5 | 87.6 | 85.7 | `rc_ac` |
| bias start-up, µs (≤ 2) | 0.22 | 0.28 | 0.24 | 0.16 | `startup` |
| model agreement, mV (≤ 1) | pending | pending | pending | pending | the model is not built yet |
| lock from f0 ± 25 %, periods (≤ 12) | pending | pending | pending | pending | the model is not built yet |
| end error under mismatch, mV (± 2.0, 3 sigma) | pending | | | | the model is not built yet |

Project rows, which guard findings of the design review:

| row (project's limit) | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| transfer gain dVFB/(V_end − VL) (0.4 to 0.9) | 0.629 | 0.630 | 0.630 | 0.628 | `err_xfr` |
| transfer-connection phase margin, deg (≥ 55) | 80.7 | 73.6 | 77.9 | 81.8 | `err_ac` |
| slope error from code 0 to the code-1024 edge, % (± 0.1) | 0.034 | 0.040 | 0.084 | 0.012 | `ramp` |
| cut of a 20 mV end error in one calibrate period (≥ 3) | 21.1 | | | | `ramp_step` |

Other figures of the same run: the loop gain L from the block runs is 0.95 to 1.08 at the four corners, and the
whole circuit measured 1.05 at tt (`ramp_step`); lock f0 is 8.95 to 9.11 MHz with VFB from 0.737 V (ff_hot) to
0.886 V (ss_cold); the preset put the first ramp's end within 2.3 mV of VL at every corner.

The measured ramp at tt (`ramp`, schematic) is plotted in `docs/ramp_inl_dnl.png`, and its first and last codes
in `docs/ramp_ends_dnl.png` (`make plots` redraws them from the last tt run).

### Crossings outside CI

Each block's shortest bench was also run once at the crossings that the specification's ranges allow, outside
CI, on the schematic: ff 1.89 V −20 °C, ff 1.71 V 85 °C, ss 1.71 V −20 °C and 85 °C with low passives, and
ff 1.89 V 85 °C with high passives (the integrator and vi at these or close ones, the bias by `startup`, the
error amplifier by `err_ac` and `err_xfr`, the VCO by the ramp bench's sweep).

| block | worst figure at the crossings | where |
|---|---|---|
| integrator | phase margin 74.9°, A0 69.2 dB | ff 1.71 V 85 °C |
| vi | phase margin 57.8°, I_REF settled in 4.1 µs | over the crossings |
| bias | start-up 0.25 µs | over the crossings |
| erramp | phase margin 59.8°, transfer 70.6°, residual 0.49 mV, droop 57 µV a period | ss −20 °C low passives; ff 1.71 V 85 °C |
| vco | K/f0 1.49 /V at 10 MHz, so L would be about 0.75 | ff 1.89 V 85 °C high passives |

The VCO's K/f0 at ff 1.89 V 85 °C with high passives is under the 1.6 to 2.4 /V that keeps L within 0.8 to 1.2.
It is not mended yet and stands in `signoff/pending`. Everything else at the crossings meets its row.

### Run times

| run | time | where |
|---|---|---|
| `ramp` at tt alone (`signoff sim`): VCO sweep, two forward-path periods in parallel, whole run | 16 min 55 s | 8-core machine, two ngspice threads |
| the whole-circuit transient inside it (24 µs) | 9 min 37 s | one ngspice thread |
| the same transient after the start step was added to the integrator | 9 min 26 s | one ngspice thread |
| `signoff run signoff/gabramp.toml`, every bench at every corner and the planted fault | 21 min 42 s | 8-core machine, beside other work |
| `.ci/run` on a fresh clone with an empty HOME, the same sign-off included | 14 min 41 s | 8-core machine |
