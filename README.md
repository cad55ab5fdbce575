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
