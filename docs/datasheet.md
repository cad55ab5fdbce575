# gabramp datasheet

The tables, the figures and their captions between the `generated` marker comments are written by
`scripts/datasheet.py` from a sign-off run (`make datasheet`), and are rewritten each time it runs. The prose
around them is written by hand.

<!-- generated: run -->
Generated from the sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC. Every figure says whether it comes from the model, the schematic or an extracted layout.
<!-- end: run -->

## Overview

gabramp is a self-calibrating ramp generator for the column-parallel single-slope ADCs of a large CMOS image
sensor, on SKY130. Its ramp falls from VH = 1.3 V to VL = 0.5 V in 1024 codes of the 125 MHz column counter, so one
code is 0.78125 mV and the slope is 97.66 mV/µs. An integrator with C1 = 10 pF is fed by a switched-capacitor V-I
converter, so I_REF = (VREF − VCM)·f0·C01 and the slope is I_REF/C1. Every period a background loop samples the
ramp at the far end of the column ladder at the code-1024 edge, compares it with VL on the error amplifier's
capacitors and moves VFB, the control voltage of the VCO that clocks C01. The loop nulls the spread of C01/C1, the
mirror and VREF − VCM over process, supply (1.71 to 1.89 V) and temperature (−20 to 85 °C). What it leaves is the
error amplifier's residual offset and charge injection.

```
 CLK 125 MHz ─► seq (SystemVerilog) ─► kit buffers ─► switches of every block
                                   ┌────────────── VFB ◄───────────────────────────┐
 VREF, VCM ─► vi ◄─ PH1/PH2 ◄─ vco (current-starved ring, non-overlapping phases)  │
              C01 = 122 fF, OTA holds X at VCM, cascode mirror, RC low-pass         │
                 │ VB0F, VB1F                                                       │
 VH ────────► integrator: two-stage Miller op-amp, C1 = 10 pF, regulated-cascode   │
              PMOS mirror steered by RUN, offset store                             │
                 │ RAMP                                                            │
              column ladder 10 × (200 Ω, 2 pF), 8 comparator pairs at the end      │
                 │ SENSE                                                           │
 VL, VH ────► erramp: two-stage OTA, C2 (sample), C3 (offset), C4 + C4x (transfer) ─┘
 VPRE ─────► preset switch onto VFB during power-up
```

Every block is a hand-written SPICE subcircuit in `blocks/`. The integrator core (op-amp, C1, mirror and
regulator) is drawn in Magic from the kit's generators. The other blocks are simulated from their schematics.

## Pins

The top level is `gabramp` in `blocks/gabramp.spice`.

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | analog supply and the supply of the control-line buffers |
| VSS | supply | 0 V | ground |
| VH | reference input | 1.3 V | start of the ramp. The integrator's summing node sits at VH, and the error amplifier uses it as its reference VR |
| VL | reference input | 0.5 V | target of the ramp's end. C2's near plate moves to VL during XFR |
| VCM | reference input | 0.5 V | level at which the V-I converter holds its node X |
| VREF | reference input | 1.3 V | top of C01's swing. The pin takes a charge packet of about 98 fC every VCO cycle |
| VPRE | analog input | 0.45 to 1.25 V | preset for VFB, connected through PRE during power-up |
| PRE, RST, AZ, TRK, RUN, XFR, WIDE, ARM, FINE | logic inputs | 0 / VDD | control lines from `seq`, each buffered by kit cells (`sky130_fd_sc_hd__buf_2`, `__inv_2`) inside the top level |
| RAMP | analog output | 1.3 to 0.5 V | integrator output, drives the near end of the column ladder |
| SENSE | analog input | follows RAMP | far end of the column ladder, sampled onto C2 |
| VFB | analog output | 0.45 to 1.25 V | the VCO's control voltage, held on C4 (with C4x once FINE is high) and a 0.8 pF capacitor between transfers. It is brought out for observation, and any load on it adds leakage to the droop |

The sequencer is `seq` in `rtl/seq.sv`, clocked by the column clock.

| port | direction | function |
|---|---|---|
| clk | input | 125 MHz column clock |
| rst_n | input | reset, active low, asserted asynchronously. Its release must be synchronous to clk, as the sensor's reset synchroniser gives it. Power-up starts when it is released |
| pre | output | VPRE onto VFB, during power-up only |
| rst | output | shorts C1 |
| az | output | error amplifier in unity gain, offset stored on C3. It opens at the code-1024 edge, which is the loop's sampling instant |
| trk | output | C2 tracks SENSE |
| run | output | mirror current into the summing node, so the ramp runs |
| xfr | output | C2's near plate to VL and the OTA output to VFB |
| wide | output | the offset store's wide path, for the first 53 cycles of reset |
| arm | output | from four cycles into hold to the code-1024 edge: the store's plate on VH and the start lift dropped |
| fine | output | the tracking capacitor C4x joined, from cycle 32 of the ninth period until reset |
| code0 | output | one-cycle pulse on code 0. The column counters start on it |
| ready | output | asserted once the loop has run the periods given below, and held |

Every reference in the testbenches reaches its pin through 200 Ω with 100 pF of decoupling at the pin, VPRE
too, and the clock through 50 Ω with 150 ps edges. VREF must be decoupled well, because C01's packets on it are
not filtered by the loop. This is also why the error amplifier references VH and not VREF. The ripple left on VH is
held by the `vr_ripple` row.

## Operation

After `rst_n` is released the sequencer runs power-up once. The bias starts, PRE holds VFB at VPRE, and RST, AZ
and TRK are closed. Then the same period repeats:

1. Reset and auto-zero. RST shorts C1, so RAMP sits at VH, and the integrator's offset store takes the op-amp's
   offset, through its wide path while WIDE is high and through a narrow band of about 0.5 MHz for the last
   600 ns. AZ holds the error amplifier in unity gain and stores its offset on C3, and TRK lets C2 follow SENSE
   while the ramp is at rest.
2. Hold. RST opens, and the mirror current still flows into the dump node. Four cycles in, ARM moves the store's
   plate to VH and drops the start lift, so the ramp rests at its start level before RUN.
3. Ramp. RUN steers the current into the summing node. Code 0 comes after a short pre-roll, which covers the lag
   of the ladder's far end, and `code0` marks it. At the code-1024 edge AZ opens and RUN stops, and TRK
   opens one cycle later. C2 then holds the far end's level at that instant.
4. Calibrate. XFR moves C2's near plate to VL and connects the OTA output to VFB with C4 in feedback, so VFB moves
   by (C2/C4)·(V_end − VL). A ramp that ends high raises f0. AZ closes again at the start of the next period.

For the first eight periods the loop acquires with a loop gain of 0.8 to 1.2. FINE then joins the tracking
capacitor C4x beside C4, which cuts the transfer gain by about 3.6 and the loop gain to 0.2 to 0.35, so the loop
averages the noise that each period samples (row noise common to all columns). C4x's island-side plate holds the
island's own level until it joins, so the join moves V_end by microvolts (`fine_step`).

`ready` is asserted after the number of periods given below. A column ADC should take codes only while it is
high. Code 0 sits at VH to within the integrator's stored offset (the far end's level at code 0 is listed under
"Noise, supply current and area"). The `slope` row reads the slope from code 0 to the code-1024 edge against
0.8 V in 8.192 µs after one calibrate period from the model's preset, before the whole circuit has settled. At
ss_hot the slope of a settled loop falls outside ±0.1 %, which is a failure, so a gain-error budget should not
take ±0.1 % from that row. The preset on VPRE only shortens acquisition. The `lock` row covers starts with f0
25 % off its lock point.

<!-- generated: sequence -->
![sequence](sequence.png)

| phase | cycles | count | what happens |
|---|---|---|---|
| power-up, once | 512 | `N_POWERUP` | PRE connects VPRE to VFB and opens one cycle before the end; RST, AZ and TRK closed |
| reset and auto-zero | 128 | `N_RESET` | RST shorts C1; AZ and TRK closed; the offset store settles through its wide path (WIDE) for the first 53 cycles and through its narrow one for the last 75 |
| hold | 16 | `N_HOLD` | RST open; AZ and TRK closed; ARM moves the store's plate to VH and drops the start lift 4 cycles in, so the ramp rests at its start level before RUN |
| pre-roll | 12 | `N_PRE` | RUN on, so the far end of the ladder reaches the ramp's full slope |
| ramp | 1024 | `N_CODES` | codes 0 to 1023, CODE0 high during code 0; AZ opens and RUN stops at the code-1024 edge, TRK one cycle later |
| calibrate | 64 | `N_CAL` | XFR for 61 cycles from the second cycle; AZ closes again at the next period |

One period is 1244 cycles (9.952 µs at 125 MHz). FINE rises 32 cycles into period 9, once the loop has acquired, and joins C4x beside C4 for the tracking loop gain; READY rises 16 periods after power-up. ARM and WIDE repeat every period; FINE and READY stay high until reset.
<!-- end: sequence -->

## Characteristics

Each row of the specification and of the project, at every corner of the sign-off run, with its limit. A row
that is swept (the integrator over RAMP, for example) shows its worst point at each corner, and a mismatch row
shows its mean ± 3 sigma. The margin is that of the worst corner, in the row's unit, and is negative where the
row is missed. The column "from" says what was simulated: the model, the schematic, the drawn core's extracted
netlist (C only) with the other blocks' schematics, or that extracted layout alone. Rows that still stand in
`signoff/pending` are marked open with the start of their reason. The `slope` row is read after one calibrate
period from the model's preset and does not show the settled loop's failure at ss_hot (see Operation).

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, high passives), ss_hot (ss, 1.71 V, 85 °C,
high passives) and ff_hot (ff, 1.89 V, 85 °C, low passives).

<!-- generated: rows -->
**Rows of the specification**

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | margin | from | status |
|---|---|---|---|---|---|---|---|---|---|
| Whole circuit at typical: \|V_end - VL\| after one calibrate period (`function_tt`) | ≤ 2 | mV | 0.3381 |  |  |  | 1.66 | extracted core, schematic blocks | met |
| End error \|V_end - VL\| at the ladder end after calibration (`end_error`) | ≤ 2 | mV | 0.3381 | 0.4073 | 0.2084 | 0.4907 | 1.51 | extracted core, schematic blocks | met |
| End error, stretch (`end_error_stretch`) | ≤ 0.5 | mV | 0.3381 | 0.4073 | 0.2084 | 0.4907 | 0.0093 | extracted core, schematic blocks | stretch, met |
| INL over 1024 codes at the ladder end, LSB = 0.78125 mV (`inl`) | ≤ 1 | LSB | 0.0554 | 0.0461 | 0.0524 | 0.0416 | 0.945 | extracted core, schematic blocks | met |
| DNL over 1024 codes, f0 ripple included (`dnl`) | ≤ 0.25 | LSB | 0.007 | 0.0139 | 0.0089 | 0.0089 | 0.236 | extracted core, schematic blocks | met |
| Supply current, mean over a ramp period (`idd`) | ≤ 1.2 | mA | 0.3626 |  |  |  | 0.837 | extracted core, schematic blocks | met |
| \|V_end model - V_end transistors\| after one calibrate period from the same preset (`model_agreement`) | ≤ 1 | mV | 0.1814 | 0.4317 | 0.2252 | 0.2753 | 0.568 | extracted core, schematic blocks | met |
| Ramp periods until \|V_end - VL\| <= 2.0 mV and stays, from f0 off by the given percent (`lock`) | ≤ 12 | periods | 2 | 2 | 2 | 2 | 10 | model | met |
| V_end - VL under mismatch, mean +/- 3 sigma of 30 samples (`end_error_mismatch`) | −2 to 2 | mV | 0.02391 to 0.4904 |  |  |  | 1.51 | model | met |
| Ramp noise 100 kHz - 50 MHz at the ladder end (.noise estimate) (`noise`) | ≤ 150 | uVrms | 93.04 |  | 102 |  | 48 | extracted core, schematic blocks | met |
| Ramp noise, stretch (`noise_stretch`) | ≤ 100 | uVrms | 93.04 |  | 102 |  | −2.01 | extracted core, schematic blocks | stretch, missed |
| Integrator loop phase margin with C1 and the column load, over the ramp's swing (`pm_integrator`) | ≥ 55 | deg | 84.66 | 87.15 | 88.14 | 73.27 | 18.3 | extracted core, schematic blocks | met |
| Error amplifier phase margin in its unity-gain auto-zero connection, with its capacitor load (`pm_error_amp`) | ≥ 55 | deg | 74.49 | 79.89 | 75.35 | 67.33 | 12.3 | schematic | met |
| Phase margin of the V-I converter's loop that holds its node at VCM (`pm_vi`) | ≥ 55 | deg | 59.56 | 59.42 | 60.08 | 58.97 | 3.97 | schematic | met |
| Phase margin of the regulated-cascode mirror's local loop (`pm_mirror`) | ≥ 55 | deg | 83.11 | 84.58 | 84.7 | 81.69 | 26.7 | extracted core, schematic blocks | met |
| Bias generator within 1% of its final current after the supply reaches 90% (`startup`) | ≤ 2 | us | 0.218 | 0.282 | 0.24 | 0.162 | 1.72 | schematic | met |
| Self-checking sequencer bench around the model: failed checks (`logic_bench`) | ≤ 0 |  | 0 |  |  |  | 0 | model | met |
| Outputs unknown after reset in Icarus (`logic_reset`) | ≤ 0 |  | 0 |  |  |  | 0 | model | met |
| Routing violations after the stock flow (`flow_violations`) | ≤ 0 |  | 0 |  |  |  | 0 | OpenROAD flow | met |
| Worst setup slack, slow and fast corners, 5% derate (`flow_setup`) | ≥ 0 | ns | 0.7765 |  |  |  | 0.776 | OpenROAD flow | met |
| Worst hold slack, slow and fast corners, 5% derate (`flow_hold`) | ≥ 0 | ns | 0.2274 |  |  |  | 0.227 | OpenROAD flow | met |

**Rows of the project, which guard findings of the design review**

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | margin | from | status |
|---|---|---|---|---|---|---|---|---|---|
| Signed transfer gain dVFB/(V_end - VL) of the error amplifier in acquisition, from err_xfr at this corner's lock VFB; positive for negative loop feedback (`xfr_gain`) | 0.4 to 0.9 |  | 0.675 | 0.6773 | 0.6768 | 0.6744 | 0.223 | extracted core, schematic blocks | met |
| Error amplifier phase margin in the transfer connection, worst over VFB = 0.6, 0.85 and 1.1 V (`pm_transfer`) | ≥ 55 | deg | 76.91 | 75.95 | 77.78 | 74.77 | 19.8 | schematic | met |
| Factor by which one calibrate period cuts a 20 mV end error, whole circuit (`loop_cut`) | ≥ 3 |  | 9.358 |  |  |  | 6.36 | extracted core, schematic blocks | met |
| Slope from code 0 to the code-1024 edge against 0.8 V in 8.192 us; 0.1 % is one LSB over the span (`slope`) | −0.1 to 0.1 | % | 0.0606 | 0.0293 | 0.0851 | 0.0359 | 0.0149 | extracted core, schematic blocks | met |
| Loop gain L = G \|b\| K from this corner's transfer, VCO and forward-path runs; one calibrate period leaves (1 - L) of an error (`loop_gain`) | 0.8 to 1.2 |  | 1.077 | 0.9546 | 0.966 | 1.041 | 0.123 | extracted core, schematic blocks | met |
| Least saturation margin \|V_DS\| - \|V_DSAT\| of the integrator's op-amp, mirror, regulator and dump buffer (`sat_integrator`) | ≥ 50 | mV | 79.07 | 64.17 | 78.61 | 92.65 | 14.2 | extracted core, schematic blocks | met |
| Least saturation margin of the error amplifier's OTA in auto-zero, output at VR (`sat_error_amp`) | ≥ 50 | mV | 108.1 | 84.72 | 117.4 | 72.86 | 22.9 | schematic | met |
| Least saturation margin of the V-I converter's OTA, sink and cascode reference (`sat_vi`) | ≥ 50 | mV | 81.18 | 91.87 | 72.63 | 67.37 | 17.4 | schematic | met |
| Source-drain voltage of the mirror's source device under its regulated cascode; about 4 kT/q keeps it saturated in weak inversion (`mirror_vsd`) | ≥ 100 | mV | 196.6 | 171 | 214.3 | 222.1 | 71 | extracted core, schematic blocks | met |
| Error amplifier residual referred to V_end at V_end = VL, from err_xfr at this corner's lock VFB: offset after auto-zero, switch injection and finite gain (`residual`) | −0.7 to 0.7 | mV | 0.1559 | 0.0249 | 0.0183 | 0.2154 | 0.485 | extracted core, schematic blocks | met |
| Droop of the held VFB over one period, from err_xfr at this corner's lock VFB (`droop`) | −200 to 200 | uV | 0.546 | −0.328 | −0.983 | 0 | 199 | extracted core, schematic blocks | met |
| Peak-to-peak ripple on VR (the VH pin) over the measured ramp; a tenth of what C01's packets leave on the VREF pin (`vr_ripple`) | ≤ 100 | uV | 4.058 | 3.034 | 2.737 | 1.883 | 95.9 | extracted core, schematic blocks | met |
| Steady end error from the charges that each period leaves (the island at the AZ opening with the ramp's own noise at SENSE, VFB as held, the store's sample), in fine at L = 0.35, the top of the tracking window (.noise estimate) (`sampled_noise`) | ≤ 150 | uV | 97.61 | 82.29 | 100.3 | 116.6 | 33.4 | extracted core, schematic blocks | met |
| Slope from code 0 to the settled end under mismatch, mean +/- 3 sigma of 30 samples (loop core fed by this sample's block runs) (`slope_mismatch`) | −0.1 to 0.1 | % | −0.04174 to 0.02296 |  |  |  | 0.0583 | model | met |
| \|model - transistors\| on the first ramp's end from the same preset; the preset at the settled point hides the forward line's errors from model_agreement (`model_first_ramp`) | ≤ 1 | mV | 0.0086 | 0.3243 | 0.1718 | 0.0333 | 0.676 | extracted core, schematic blocks | met |
| \|model - transistors\| on the end after one calibrate period from a start 20 mV off VL (`model_step`) | ≤ 1 | mV | 0.4756 |  |  |  | 0.524 | extracted core, schematic blocks | met |
| Reset test on the routed netlist with the kit's cell models: outputs unknown or wrong after reset (`flow_netlist`) | ≤ 0 |  | 0 |  |  |  | 0 | OpenROAD flow | met |
| Noise the offset store holds when RST opens: the narrow band's sample plus what the wide band leaves after the quiet cycles, from 10 kHz (.noise estimate) (`store_noise`) | ≤ 40 | uV | 30.62 | 26.82 | 34.09 | 36.03 | 3.97 | extracted core, schematic blocks | met |
| Ratio of V_end's move for an offset that rises during auto-zero and vanishes after AZ opens (transient) to the charge ratio of err_noise's AC runs (`referral`) | 0.9 to 1.1 |  | 0.9979 | 1 | 1.008 | 1.004 | 0.0924 | schematic | met |
| Loop gain L in fine, after the tracking capacitor C4x joins, from err_xfr in the fine state and the model (`loop_gain_track`) | 0.2 to 0.35 |  | 0.2976 | 0.2634 | 0.2668 | 0.2874 | 0.0524 | extracted core, schematic blocks | met |
| Move of V_end that the fine edge leaves, mean +/- 3 sigma of 30 samples (`fine_step`) | −0.3 to 0.3 | mV | −0.00001439 to 0.005201 |  |  |  | 0.295 | model | met |
| Worst \|DNL\| over codes 0 to 31 against the first codes' own fitted LSB, mean + 3 sigma of 30 samples (`dnl_first_mismatch`) | ≤ 0.25 | LSB | 0.006182 to 0.01108 |  |  |  | 0.239 | model | met |
| Settled end error in fine at ff_hot's transistors and passives with VDD = 1.71 V, from err_xfr at that condition's lock VFB and the model (`end_error_fine_low_supply`) | −2 to 2 | mV |  |  |  | 0.4306 | 1.57 | model | met |
| Ramp periods until \|V_end - VL\| <= 2.0 mV and stays through the fine edge, from f0 off by the given percent, at ff_hot's transistors and passives with VDD = 1.71 V (`lock_low_supply`) | ≤ 12 | periods |  |  |  | 3 | 9 | model | met |

**Rows of the drawn core alone (extracted layout)**

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | margin | from | status |
|---|---|---|---|---|---|---|---|---|---|
| Integrator loop phase margin with C1 and the column load over the ramp's swing, on the drawn core's extracted netlist (`pm_integrator`) | ≥ 55 | deg | 84.66 | 87.15 | 88.14 | 73.27 | 18.3 | extracted layout | met |
<!-- end: rows -->

## Noise, supply current and area

The ramp noise row (100 kHz to 50 MHz at the ladder end) does not contain the noise that the loop itself samples
once a period. At each calibrate the error amplifier's noise at the AZ and XFR openings and the kT/C of VFB's
hold capacitor land on VFB, and the next ramp's end moves with them. Every column of a row sees the same ramp, so
this is row noise. Both figures are `.noise` estimates, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

<!-- generated: operating -->
| figure | tt | ss_cold | ss_hot | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| steady end error from the charges each period leaves, in fine at L = 0.35, µV (.noise estimate) | 97.61 | 82.29 | 100.3 | 116.6 | `err_noise` | schematic |
| the same charges in one period, before the loop averages them, µV | 211.9 | 178.7 | 217.8 | 253.1 | `err_noise` | schematic |
| the island's voltage referred by C_tot/C2 (first estimate, no row), µV | 425.1 | 358.2 | 444.7 | 502.6 | `err_noise` | schematic |
| supply current, mean over a period, mA | 0.3626 | 0.2859 | 0.3643 | 0.4888 | `ramp` | extracted core, schematic blocks |
| f0 at lock (the model's settled point), MHz | 9.509 | 9.489 | 9.382 | 9.446 | `ramp` | extracted core, schematic blocks |
| VFB at lock (the preset), V | 0.809 | 0.9087 | 0.8242 | 0.7641 | `ramp` | extracted core, schematic blocks |
| K/f0 at lock, 1/V | 2.012 | 1.767 | 1.806 | 1.977 | `ramp` | extracted core, schematic blocks |
| far end (SENSE) at code 0, V | 1.3001 | 1.3006 | 1.3009 | 1.2998 | `ramp` | extracted core, schematic blocks |

The drawn integrator core measures 141.1 × 131.6 µm (18,573 µm²), read from `build/gds/integrator_core.gds`. The figures above are from the sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC.
<!-- end: operating -->

## Curves

<!-- generated: vco -->
![f0 against VFB](vco_f0.png)

f0 of the VCO alone against VFB at each corner, from the schematic in the `ramp` bench's sweep, sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC. A cross marks the lock point that the bench presets.
<!-- end: vco -->

<!-- generated: linearity -->
![INL and DNL](ramp_linearity.png)

INL and DNL of the second ramp at the ladder end at tt (the corner of the largest INL is tt), whole circuit with the drawn core's extracted netlist and the other blocks' schematics, `ramp` bench, sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC.
<!-- end: linearity -->

<!-- generated: lock -->
![lock](lock_model.png)

End error and f0 in the first 16 periods from f0 -25 % and +25 % at tt, on the model fed by that corner's block runs, `lock` bench, sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC.
<!-- end: lock -->

The start from f0 −25 % was also run on transistors at tt with `make lock` (whole circuit, the drawn core's
extracted netlist and the other blocks' schematics, outside CI, twenty periods through the fine edge). That run is
plotted in `docs/lock_trajectory.png`: it reaches the 2.0 mV bound by the third period, as the model does, and the
fine edge in the ninth moves the end by less than its period-to-period spread. The same start at ff, 1.71 V, 85 °C
with low passives, where the lock VFB is lowest and the XFR edge lifts the error amplifier's island nearest VDD,
locks in three ramps and holds −0.24 to −0.34 mV in fine (sixteen periods, `docs/lock_low_supply.png`). Both runs
are on the circuit of commit 4303f93.

<!-- generated: noise -->
![noise density](noise_density.png)

Output noise density at the ladder end at a frozen mid-ramp operating point (`noise` bench, a `.noise` estimate), sign-off run at commit a81eccc, finished 2026-12-23 13:21 UTC; the legend gives each curve integrated from 100 kHz to 50 MHz.
<!-- end: noise -->

<!-- generated: phase_margin -->
![phase margin](pm_integrator.png)

Phase margin of the integrator with C1 and the column load at RAMP = 0.5, 0.9 and 1.3 V, on the drawn core's extracted netlist alone (`int_ac` bench), sign-off run at commit a81eccc, finished 2026-12-23 13:29 UTC.
<!-- end: phase_margin -->

![integrator core layout](integrator_core_layout.png)

The drawn integrator core as `layout/integrator_core.tcl` draws it from the kit's generators. C1's eight MIM plates
and Cc run along the top, and the op-amp's pair and load (common-centroid rows with dummies), the mirror and its
regulator sit below, inside the VDD and VSS rings. The GDS is built by `make layout` and is not committed.
