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
              PMOS mirror steered by RUN, offset store on the op-amp's input       │
                 │ RAMP                                                            │
              column ladder 10 × (200 Ω, 2 pF), 8 comparators at the end           │
                 │ SENSE                                                           │
 VL, VR ────► erramp: two-stage OTA, C2 (sample), C3 (offset), C4 + C4x (transfer) ─┘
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
| `integrator` | VDD VSS VH VB0F VB1F RST RSTB WIDE WIDEB ARM ARMB RUN RUNB IB RAMP | wrapper of `integrator_core` and `integrator_az` | ≤ 500 µA |
| `integrator_core` | VDD VSS VH VB0F VB1F RST RSTB RUN RUNB ARM IB RAMP SUM INN MA MAG INP | the drawn leaf: summing node held at the op-amp's INP, C1 = 10 pF from the summing node to RAMP, RST shorts C1, mirror current steered into the summing node during RUN and into a buffered dump node near VH otherwise, start lift dropped by ARM; the benches split SUM from INN and MA from MAG | |
| `integrator_az` | VDD VSS VH RST RSTB WIDE WIDEB ARM ARMB RAMP INP | offset store: in reset Caz = 10 pF takes the op-amp's offset (INP on VH, plate A on RAMP), through a wide switch while WIDE and a 34 kΩ poly resistor for the last 600 ns; from ARM plate A sits on VH, so RAMP rests at VH before RUN | |
| `erramp` | VDD VSS SENSE VL VR AZ AZB TRK TRKB XFR XFRB PRE PREB FINE FINEB VPRE IB VFB | two-stage OTA with NMOS input at VR, C2 = 2 pF from SENSE (through TRK) to the island, C3 = 0.25 pF from the island to VR, C4 = 1.8 pF from the island to VFB, 0.8 pF hold capacitor on VFB; the tracking capacitor C4x = 9 pF from VFB to a plate that FINE keeps on the island, and that leaves with the island at each AZ opening before FINE | ≤ 120 µA |
| `vco` | VDD VSS VFB IB PH1 PH1B PH2 PH2B | five-stage current-starved ring, f0 rises with VFB, two non-overlapping phases and their complements | ≤ 150 µA |
| `gabramp` | see `blocks/gabramp.spice` | the top level: the blocks and the kit buffers on every control line | ≤ 1.2 mA |

Reference inputs at the top level: VH = 1.3 V, VL = 0.5 V, VREF = 1.3 V, VCM = 0.5 V, VPRE the preset. VR is
tied to VH in the top level, never to VREF, whose pin carries C01's charge pulses.

## Sequence

`rtl/seq.sv` runs every period from the 125 MHz column clock. Its counts are one table, the package
`rtl/seq_pkg.sv`, which the bench decks read as `.param`s (`build/seq_counts.spice`, written by `make build`), the
ramp bench reads through `scripts/seq_counts.py`, and the loop model follows by running under `seq.sv` itself.

| phase | cycles | switches |
|---|---|---|
| power-up, once | 512 | PRE connects VPRE to VFB (it opens one cycle before the end); RST, AZ and TRK closed |
| reset and auto-zero | 128 | RST shorts C1; AZ holds the error amplifier in unity gain; TRK charges C2 to SENSE |
| hold | 16 | RST open; AZ and TRK closed |
| ramp | 12 + 1024 | RUN steers I_REF into the summing node; `code0` marks cycle 12; AZ opens at the code-1024 edge, TRK one cycle later |
| calibrate | 64 | XFR for 61 cycles from the second cycle: C2's near plate to VL, the OTA output to VFB; AZ closes one cycle after it |

Three lines act within these phases. WIDE joins the offset store's wide path for the first 53 cycles of reset,
so the last 75 cycles (600 ns) leave only its narrow path. ARM rises four cycles into hold, at least one cycle
after RST opens: it moves the store's plate A to VH and drops the start lift, so the ramp rests at its start level
and the RUN edge only steers I_REF. It falls with RUN. FINE rises at cycle 32 of the ninth period, once AZ has
settled the island after eight periods of acquisition, and stays high until reset. It joins C4x beside C4, which
lowers the transfer gain from about 0.67 to 0.19 and the loop gain from 0.8–1.2 to the tracking window 0.2–0.35,
so the loop averages the noise that each period samples.

One period is 1244 cycles (9.95 µs), and `ready` rises on the boundary that ends the sixteenth period. In the
transistor runs the sequencer runs in Icarus through ngspice's `d_cosim`, and each bridge drives a kit buffer
(`sky130_fd_sc_hd__buf_2` and `__inv_2` in `blocks/gabramp.spice`), never an analog node. `rst_n` is an
asynchronous reset whose release must be synchronous to the clock (the flow times it so); the sensor's
controller releases it from its own reset synchroniser.

## Using it

| what | command |
|---|---|
| set up and run the main job, the whole circuit at any condition | `make ramp CORNER=ss VDD=1.71 TEMP=-20 PASSIVES=high` |
| the model against the transistors at one condition, from a start 20 mV off VL | `make model-check CORNER=tt` |
| the block runs alone (model parameters, preset, K/f0, loop gain) at any condition | `make loop-gain CORNER=ff VDD=1.89 TEMP=85 PASSIVES=high` |
| the whole-circuit testbench alone from a preset | `make whole VPRE=0.79` |
| the whole circuit on transistors from f0 −25 %, twenty periods through the fine edge (`START="-25 25"` for both signs) | `make lock` |
| the sequencer's self-checking bench and reset test, then its OpenROAD flow | `make logic` (`make flow` alone) |
| the datasheet's tables and curves from a finished sign-off run | `make datasheet SIGNOFF_RUN=build/signoff/gabramp` |
| one bench deck at the five crossings of the ranges | `make crossings BENCH=vi_ac` |
| the drawn integrator core (GDS under `build/gds/`) and its C-only extraction | `make layout`, `make extract` |
| run the tests | `make test` |
| one bench at one sign-off corner | `make bench BENCH=int_ac SIGNOFF_CORNER=ss_cold` |
| ramp noise at tt and ss_hot | `make noise` |
| the whole sign-off of both configurations, as CI runs it | `make signoff` |
| plots of the last tt ramp run | `make plots` |

`make ramp` prints the figures of the ramp bench, among them `end_error_mv`, `inl_lsb`, `dnl_lsb` and
`model_diff_mv`. `make model-check` is the same run from a start 20 mV off VL (`STEP_MV=`), and ends with the
model's and the transistors' end errors side by side, for the first ramp and for the one after a calibrate
period. The whole-circuit testbench is the plain deck `benches/gabramp_tb.sp` (references, clock, the
sequencer's bridges, the top level and the column load), and `make whole` runs it alone with the corner's header
and the compiled sequencer in `build/ramp/`. `make lock` writes each period's end error, VFB and f0 to
`build/lock/*/lock.csv` and prints the model's lock count from the same starts beside the transistors'.
`make datasheet` rewrites the generated parts of `docs/datasheet.md` and its PNGs from the run's
`spec/values.csv` and run folders, and fails when one of them is missing.

The project needs these tools on PATH: ngspice 45 with its Icarus co-simulation library (`ivlng.so`), Icarus
Verilog, Verilator (lint), Magic with the kit's technology files, netgen and KLayout (the layout's checks),
OpenROAD with OpenROAD-flow-scripts in `FLOW_HOME` (the sequencer's flow), Python 3 with NumPy, pytest and
matplotlib (plots and the datasheet), the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command that
judges every row of the specification. Its verdict is its last line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## How the ramp bench works

`ramp` is a command bench (`scripts/ramp.py`). At each corner it first runs the blocks that the loop model needs,
side by side: a VCO sweep of f0 against VFB (`benches/vco_sweep.sp` at nine VFB from 0.45 to 1.25 V, which also
gives the sign of K), two short runs of vi and the integrator clocked by the bench at 9.6 and 10.4 MHz
(`benches/slope.sp`, for V_end per hertz), the error amplifier's one-period transfer deck (`err_xfr`: the signed
transfer gain, the residual, the droop and the share of the step after each cycle of XFR), its output swing
(`err_swing`), and the forward path (`benches/forward.sp`: the VCO with its control held at a VFB, bias, vi,
integrator, the column load and the error amplifier as the far end's load, with the sequencer's control lines).
The sweep's first three points and the slope runs place the forward run at the VFB where they put V_end at VL.
It gives V_end and the code-0 level there, and one in-circuit point through which the sweep is scaled; the
slope runs carry both levels across the small step in f0 to the settled point.

From these the bench writes the model's parameters (`model_parameters.txt` in the run folder) and runs the model
under the sequencer from its settled point, where G (e − e_res) = d. That VFB is the preset. The bench then runs
the whole circuit from a supply ramp: the sequencer in Icarus through ngspice's `d_cosim`, every reference and
the clock through a real source impedance with real edges, power-up, one calibrate period and one measured ramp
into the column ladder and its eight comparator input pairs. The end error is SENSE at the instant AZ opens at
the second code-1024 edge, less VL. INL and DNL come from SENSE sampled at the 1024 code edges of the second ramp
(end-point line, LSB = 0.78125 mV). The supply current is the mean over one whole period. `model_diff_mv` is the
model's end after one calibrate period against the transistors', and `model_first_diff_mv` the same on the first
ramp; the loop gain L = G |b| K is the model's at its settled point.

At tt the bench runs a second whole circuit beside the first, from the preset where the model's first ramp ends
20 mV from VL (its figures carry the prefix `step_`, and `make ramp-step` runs it alone at any condition). The
loop must cut that error at least threefold in one calibrate period, and the model's second end must agree with
the transistors' within 1 mV, which holds the model's L within about 5 %.

## The loop model

`model/gabramp_model.sv` is the loop at one corner in SystemVerilog with `real` values, run in Icarus under
`seq.sv` (`model/model_tb.sv` runs it from power-up and counts the lock). At every clock it reads the sequencer's
lines, and at each ramp

    f_n = F(VFB_n),  V_end,n = a + b f_n,  e_n = V_end,n − VL,
    VFB_n+1 = clamp(VFB_n + G s(N) (e_n − e_res) − d, V_lo, V_hi)

where F is the VCO sweep read through a monotone cubic in ln f, a and b the forward line, G, e_res and d the
transfer gain, residual and droop of `err_xfr` (its fine state's once the sequencer's `fine` line is high, when
VFB also steps by the move that `err_xfr` measures across the fine edge), s(N) the share of the step that an XFR pulse of N cycles moves
(1 for the whole pulse), and V_lo, V_hi the error amplifier's swing (where its open-loop gain stays within 6 dB
of its peak, 0.35 to 1.47 V at tt) within the sweep's span. N is the length of the XFR pulse that the sequencer
gave, so a sequencer that cuts the transfer short changes the model's loop gain. SENSE falls from the code-0
level (a line in f0 from the forward runs) to V_end at the code-1024 edge, and the 64-column check reads it at
every clock. The model prints the settled error e* = e_res + d/G, the settled VFB and f0, K and L there in both
states (`loop_gain`, `loop_gain_track`), and the lock count from power-up through the fine edge: the ramps that
end outside 2.0 mV before every later one stays inside (at least eight more).
`model/nominal.txt` holds the parameters of one tt ramp run, for the benches that make no block runs.

`lock` (`scripts/lock.py`) runs at each corner, for each of f0 −25 % and +25 %, the VCO sweep, `err_xfr`,
`err_swing` and two short runs of vi and the integrator clocked by the bench at 9.6 and 10.4 MHz
(`benches/slope.sp`), whose slope a microsecond into the ramp gives b; a is estimated from the same runs, and
lock does not depend on it. The model starts at the VFB where f0 is the given percent off its settled f0 and
prints `lock_periods` and its settled end in fine (`settled_error_track_mv`); its trajectory is `trajectory.csv`
in the run folder. Two project rows run the same bench at ff_hot's transistors and passives with VDD = 1.71 V,
where the lock VFB is lowest and the XFR edge lifts the error amplifier's island nearest VDD.

`mismatch` (`scripts/mismatch.py`) runs once for each of 30 fixed seeds at tt. Under the sample's seed it runs
`err_xfr`, an operating point of the vi reference against the integrator's source device (the mirror ratio, read
where the current leaves the core at SUM) and `int_start` (reset, hold and the pre-roll to code 0 through the
offset store, with the column load), and the model turns them into the settled end error (`end_signed_mv`) and
the slope from this sample's code-0 level to its settled end (`slope_error_pct`). It also prints the worst
|DNL| of the sample's first 32 codes from `int_start` (`dnl_first_lsb`) and the move of V_end that the fine edge
leaves (`fine_step_mv`, VFB's step through K and b). No run of this bench sweeps
the VCO or clocks the forward path, so b comes from the drawn C01 and C1 times the sample's mirror ratio, F from
K/f0 = 1.8 /V through 10 MHz at 0.85 V, and the window from the VCO's design range, 0.45 to 1.25 V. The settled
error and the slope depend on none of these stand-ins; only the printed lock count does.

## Row noise

Noise that every column of a row shares shows as banding, so three benches follow what each period leaves behind.
ngspice has no periodic noise analysis, so each is a `.noise` estimate in frozen states.

`store_noise` takes the integrator in reset with its offset store. The store keeps the op-amp's noise at the instant
RST opens, an offset of the whole ramp. The deck runs `.noise` once with the wide path and once with the narrow
one, from 10 kHz (slower noise is still there when the ramp runs and cancels against the stored sample), and
joins them as σ² = σ_narrow² + (σ_wide² − σ_narrow²) e^(−2t/τ) over the 600 ns of the narrow phase, τ being the
narrow path's own time constant from an AC run. It prints `store_noise_uv`, kT/Caz on its own line, and the reset
loop's phase margin in both phases.

`err_noise` counts the charges that each period leaves, in `fine` at the top of the tracking window (L = 0.35),
each referred to V_end: the island's charge at the AZ opening, with the ramp path at the end of the ramp driving
SENSE (its own noise counted from 100 kHz, as the ramp noise row counts it); VFB as it is held once AZ closes
again; and the store's sample, entered at its row's limit of 40 µV as an upper bound. The steady error is the
per-period sum times √(L/(2 − L)). In auto-zero VFB floats on CH and follows the island, so an island sample
moves V_end by (C2 + C3 + (C4 + C4x)(1 − k))/C2, about 1.59, and C4x's plate is counted at its own voltage. The
island's voltage referred by C_tot/C2, the first estimate, is still printed (`sampled_island_uv`) and gates
nothing.

`referral` checks that charge ratio by a transient: the OTA's offset rises by 1 mV in auto-zero and vanishes
after AZ opens, and the next VFB moves as a ramp ending `island_referral` millivolts low would. It prints the
ratio of the two (`referral_ratio`).

## Logic and flow

`logic` (`scripts/logic.py`, no corners) compiles and runs two Icarus benches. `model/logic_tb.sv` wraps
`seq.sv` around the loop model (`model/nominal.txt`) and the 64-column check (`model/column_adc.sv`: 64
comparators with their own inputs and offsets of 2 mV sigma, 10-bit counters at 125 MHz from code 0) and counts
failed checks: every output's level at every cycle against counts typed in the bench (`model/seq_expected.sv`),
the one-cycle gap between switches that must not overlap, lock within 12 periods from f0 −25 % and +25 %, `ready`,
a code error of at most one once settled, and no missing code over an input sweep at a quarter LSB. It prints
`failures`. `model/reset_tb.sv` applies reset at seven points of the sequence and prints `unknown_outputs`, the
outputs that are x or z from the first edge after reset. `flow` (`scripts/flow.py`, no corners) runs
OpenROAD-flow-scripts on `seq.sv` for sky130hd (`flow/config.mk`, 8 ns clock, CORNERS = slow fast) and then its
own timing check on the routed design with the flow's parasitics, once with the slow and once with the fast
Liberty, with a 5 % derate early and late. It prints `route_violations` and the worse corner's `setup_slack_ns`
and `hold_slack_ns`.

## Results

The figures below are from a clean-clone run of `.ci/run` (`signoff run` on `signoff/gabramp.toml` and
`signoff/integrator.toml`, commit a81eccc, both SIGNOFF PASS). Every bench simulates the drawn integrator core
from its extracted netlist (C only, `signoff extract`) and the other blocks from their schematics; signoff labels a
figure "schematic" where any block of its bench is a schematic. `pm_integrator` in `signoff/integrator.toml` is on
the extracted core alone. The figures of `ramp` come from whole-circuit transients, the noise figures are `.noise`
estimates, `lock` and `mismatch` come from the loop model fed by block runs, and `logic` and `flow` from Icarus
and OpenROAD. `docs/datasheet.md` has every row with its margin, made by `make datasheet` from the same run.

| row (specification's limit) | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| end error, mV (≤ 2.0; stretch ≤ 0.5) | 0.338 | 0.407 | 0.208 | 0.491 | `ramp` |
| INL, LSB (≤ 1) | 0.055 | 0.046 | 0.052 | 0.042 | `ramp` |
| DNL, LSB (≤ 0.25) | 0.007 | 0.014 | 0.009 | 0.009 | `ramp` |
| supply current, mA (≤ 1.2 at tt) | 0.363 | | | | `ramp` |
| model against transistors after one calibrate period, mV (≤ 1) | 0.181 | 0.432 | 0.225 | 0.275 | `ramp` and the model |
| lock from f0 −25 % / +25 %, ramps before lock through the fine edge (≤ 12), model | 2 / 2 | 2 / 2 | 2 / 2 | 1 / 2 | `lock` |
| end error under mismatch, mV (± 2.0, mean ± 3 sigma of 30 samples), model in fine | 0.024 to 0.490 | | | | `mismatch` |
| ramp noise, µVrms (≤ 150; stretch ≤ 100), .noise estimate | 93.0 | | 102.0 (stretch missed) | | `noise` |
| integrator phase margin, deg (≥ 55), worst over RAMP = 0.5, 0.9, 1.3 V, extracted core | 84.7 | 87.2 | 88.1 | 73.3 | `int_ac` |
| error amplifier phase margin, deg (≥ 55), worst of acquisition and fine | 74.5 | 79.9 | 75.4 | 67.3 | `err_ac` |
| V-I loop phase margin, deg (≥ 55) | 59.6 | 59.4 | 60.1 | 59.0 | `vi_ac` |
| mirror regulator phase margin, deg (≥ 55), extracted core | 83.1 | 84.6 | 84.7 | 81.7 | `rc_ac` |
| bias start-up, µs (≤ 2) | 0.22 | 0.28 | 0.24 | 0.16 | `startup` |
| sequencer bench, failed checks (0) | 0 | | | | `logic` |
| sequencer outputs unknown after reset (0) | 0 | | | | `logic` |
| routing violations (0); setup and hold slack, ns (≥ 0), worst of slow and fast, 5 % derate | 0; 0.777; 0.227 | | | | `flow` |

The whole circuit's INL and DNL now sit at 0.04 to 0.06 LSB and 0.007 to 0.014 LSB at every corner, against 0.08 to
0.47 LSB and 0.055 to 0.19 LSB before ARM took the store's plate and the start lift off the RUN edge. The first
codes no longer hold the worst point.

Project rows, which guard findings of the design review:

| row (project's limit) | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|
| model against transistors on the first ramp, mV (≤ 1) | 0.009 | 0.324 | 0.172 | 0.033 | `ramp` and the model |
| model against transistors after a 20 mV start, mV (≤ 1 at tt) | 0.476 | | | | `ramp` and the model |
| transfer gain dVFB/(V_end − VL) in acquisition at the lock VFB (0.4 to 0.9) | 0.675 | 0.677 | 0.677 | 0.674 | `ramp` (`err_xfr`) |
| transfer-connection phase margin, deg (≥ 55), worst of both states | 76.9 | 76.0 | 77.8 | 74.8 | `err_ac` |
| slope error from code 0 to the code-1024 edge, % (± 0.1), after one calibrate period from the preset; a settled loop misses it at ss_hot | 0.061 | 0.029 | 0.085 | 0.036 | `ramp` |
| slope error under mismatch, % (± 0.1, mean ± 3 sigma of 30 samples), model | −0.042 to 0.023 | | | | `mismatch` |
| cut of a 20 mV end error in one calibrate period (≥ 3) | 9.36 | | | | `ramp` |
| loop gain L in acquisition (0.8 to 1.2), model | 1.08 | 0.955 | 0.966 | 1.04 | `ramp` |
| loop gain L in fine (0.2 to 0.35), model | 0.298 | 0.263 | 0.267 | 0.287 | `ramp` |
| sampled noise of the loop in fine at L = 0.35, µV (≤ 150), .noise estimate | 97.6 | 82.3 | 100.3 | 116.6 | `err_noise` |
| offset store's noise when RST opens, µV (≤ 40), .noise estimate | 30.6 | 26.8 | 34.1 | 36.0 | `store_noise` |
| island referral, transient over charge ratio (0.9 to 1.1) | 0.998 | 1.000 | 1.008 | 1.004 | `referral` |
| move of V_end at the fine edge, mV (± 0.3, mean ± 3 sigma of 30 samples), model | −0.00001 to 0.005 | | | | `mismatch` |
| worst \|DNL\| over codes 0 to 31, LSB (≤ 0.25, mean + 3 sigma of 30 samples) | 0.006 to 0.011 | | | | `mismatch` (`int_start`) |
| saturation margin, integrator, mV (≥ 50), extracted core | 79.1 | 64.2 | 78.6 | 92.7 | `int_ac` |
| saturation margin, error amplifier, mV (≥ 50) | 108.1 | 84.7 | 117.4 | 72.9 | `err_ac` |
| saturation margin, vi, mV (≥ 50) | 81.2 | 91.9 | 72.6 | 67.4 | `vi_ac` |
| mirror source V_SD, mV (≥ 100), extracted core | 196.6 | 171.0 | 214.3 | 222.1 | `rc_ac` |
| error amplifier residual at the lock VFB, mV (± 0.7) | 0.156 | 0.025 | 0.018 | 0.215 | `ramp` (`err_xfr`) |
| droop of VFB at the lock VFB, µV a period (± 200) | 0.55 | −0.33 | −0.98 | 0.00 | `ramp` (`err_xfr`) |
| ripple on VR over the ramp, µV (≤ 100) | 4.06 | 3.03 | 2.74 | 1.88 | `ramp` |
| reset test on the routed netlist, failures (0) | 0 | | | | `flow` |
| settled end in fine at ff_hot with 1.71 V, mV (± 2.0), model | | | | 0.431 | `lock` (`err_xfr`) |
| lock at ff_hot with 1.71 V from f0 −25 % / +25 %, ramps before lock through the fine edge (≤ 12), model | | | | 3 / 3 | `lock` |

The sampled noise per period at tt is 142 µV from the island's charge at the AZ opening, 128 µV from VFB as held,
83 µV from the ramp's own noise at SENSE and 40 µV entered for the store, 212 µV in all, which the tracking gain
averages down to 97.6 µV. The island's voltage referred by C_tot/C2, the first estimate, reads 425 µV there and
gates nothing (see `docs/design-notes.md`, erramp).

Other figures of the same run: the model settles at f0 = 9.38 to 9.51 MHz with VFB from 0.764 V (ff_hot) to
0.909 V (ss_cold) and K/f0 there of 1.77 to 2.01 /V. From that preset the transistors' first ramp ended within
0.33 mV of the model's, and after one calibrate period the whole circuit settles 0.18 to 0.43 mV from the model's
settled point (an open observation in `docs/design-notes.md`, whole circuit). The run from 20 mV off VL at tt cut
a 20.3 mV first error to −2.17 mV. The drawn core checks clean in DRC and LVS. The four planted faults of
`signoff/gabramp.toml` were caught: C4 at half size (`lock`: 16 to 21 ramps before lock), XFR cut to two cycles
(`logic`: 351 failed checks), the Miller capacitor a decade small (`int_ac`: 25.9 to 30.1 degrees) and the store's
narrow phase skipped (`store_noise`: 57.7 to 94.1 µV).

The measured ramp at tt (`ramp`, drawn core extracted, other blocks schematic, the run above) is plotted in
`docs/ramp_inl_dnl.png`, and its first and last codes in `docs/ramp_ends_dnl.png` (`make plots` redraws them from
the last tt run). The drawn core is in `docs/integrator_core_layout.png`.

### Lock on transistors

`make lock` runs the whole circuit from the model's VFB for f0 25 % below its settled f0, through the fine edge
in the ninth period, with the drawn core's extracted netlist and the other blocks' schematics, after the same
block runs as `ramp` (`START="-25 25"` runs +25 % beside it). It reads V_end at every code-1024 edge and counts, as
the model does, the ramps that end outside 2.0 mV before every later one stays inside. The runs below are on the
circuit and benches of commit a716f4f (4303f93 for the second), one ngspice thread each.

| condition | periods | VPRE | end error of periods 1 to 4, mV | ramps before lock, transistors / model | periods 5 to 9 (acquisition) | fine periods |
|---|---|---|---|---|---|---|
| tt (`make lock`) | 20 | 0.683 V | 199.9, −15.0, 1.06, −0.48 | 2 / 2 | −0.33 to −0.36 mV | −0.31 to −0.16 mV |
| ff 1.71 V 85 °C, low passives (`make lock CORNER=ff VDD=1.71 TEMP=85 PASSIVES=low PERIODS=16`) | 16 | 0.574 V | 198.1, −31.0, 5.55, −1.57 | 3 / 3 | −0.21 to −0.51 mV | −0.34 to −0.24 mV |

The tt run took 1 h 17 min of whole-circuit transient, 31 minutes of it beside a CI run, and the other 55 min. The tt
trajectory is plotted in `docs/lock_trajectory.png`, the other in `docs/lock_low_supply.png`. The fine edge moved
V_end by less than the period-to-period spread of about 0.05 mV, and the end then drifts slowly, at the tracking
loop's gain of about 0.3, toward the fine state's settled point. At ff 1.71 V 85 °C the circuit before the
standard-Vt island switches settled 3.7 mV low in fine and never locked (`docs/design-notes.md`, erramp).

### Crossings outside CI

Each changed block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with the drawn core's extracted netlist and the other blocks' schematics:
ff 1.89 V −20 °C, ff 1.71 V 85 °C and ss 1.71 V −20 °C and 85 °C with low passives, and ff 1.89 V 85 °C with high
passives (`make crossings BENCH=...`, and `make loop-gain` for the VCO and the loop gain). The bias and the VCO
are unchanged since their last runs there. The error amplifier's rows come from `err_ac`, `err_xfr` (VFB =
0.85 V) and `err_noise` on the circuit of commit a716f4f, in both states. The other rows predate the offset
store's narrow path and ARM, C4x and the FINE line, and were not repeated with them, so they hold for the earlier
integrator only.

| block | worst figure at the crossings | where |
|---|---|---|
| integrator | phase margin 73.7°, A0 73.4 dB, saturation margin 64.2 mV; regulator 81.9°, V_SD 171 mV | ff 1.71 V 85 °C; ss 1.71 V −20 °C; ff 1.89 V −20 °C |
| vi | phase margin 58.1°, saturation margin 57.0 mV | ss 1.71 V 85 °C low passives |
| bias | start-up 0.25 µs | over the crossings |
| erramp, acquisition | phase margin 65.4°, transfer 69.5°, saturation margin 60.9 mV, residual 0.42 mV, droop 6.2 µV a period | ss 1.71 V 85 °C and −20 °C low passives; ff 1.89 V 85 °C high passives; ff 1.71 V 85 °C |
| erramp, fine | phase margin 65.7°, transfer 71.2°, residual −0.35 mV, droop −7.8 µV a period, sampled noise 115.9 µV | ss 1.71 V 85 °C and −20 °C low passives; ff 1.71 V 85 °C |
| integrator_az | code 0 from 1.29982 to 1.30075 V (`int_start`) | over the crossings |
| loop gain | 0.83 (K/f0 1.57 /V) to 1.18 (K/f0 2.24 /V) | ff 1.89 V 85 °C high passives; ff 1.89 V −20 °C low passives |

Everything at the crossings met its row, except the sampled noise as it was counted before the charge referral
(398 to 494 µV by the island-voltage referral against 250). The fine state at ff 1.71 V 85 °C with low passives is
now held in CI by the project rows `end_error_fine_low_supply` and `lock_low_supply`. Beyond the crossings,
`err_xfr` was run over tt, ss and ff, 1.71, 1.8 and 1.89 V, −20, 27 and 85 °C, every passive corner and VFB from
0.65 to 0.95 V (324 runs, schematic), and the settled end lies within −0.20 to 0.48 mV in fine and −0.84 to
0.37 mV in acquisition (`docs/design-notes.md`, erramp).

### Run times

| run | time | where |
|---|---|---|
| `.ci/run` on a fresh clone with an empty HOME, both sign-off configurations included | 28 min 35 s, 2.63 CPU-hours (`/usr/bin/time -v`) | 8-core machine, at 1497ad0, nothing else running (30 min 30 s at a81eccc, beside a `make lock` run on one thread) |
| its `spec` group of `signoff/gabramp.toml` (every bench at every corner) | 17 min 59 s | the same run (20 min 1 s at a81eccc) |
| its `faults` group (C4 on `lock` at 8 points, XFR on `logic`, the Miller capacitor on `int_ac`, the store's narrow phase on `store_noise`) | 8 min 15 s | the same run |
| `ramp` at each corner, the longest bench: block runs, then the whole circuit (24 µs; two of them side by side at tt) | 16 min 49 s to 17 min 23 s in all (about 8 min, then 11 min 9 s to 11 min 16 s at a81eccc) | the same run, two ngspice threads in the block runs; its time-out is 40 min |
| one `lock` run (five sweep points, slope runs, `err_xfr`, `err_swing`, the model, one thread), ten of them | 2 min 10 s to 3 min 47 s | the run at a81eccc |
| one `mismatch` sample (`err_xfr`, the mirror, `int_start`, the model) | 58 to 77 s | the run at a81eccc |
| `referral` at each corner (three transients of two periods and the AC states) | 1 min 44 s to 2 min 11 s | the run at a81eccc |
| `err_noise` and `store_noise` at each corner | 20 to 21 s and 4 s | the run at a81eccc |
| `flow` (OpenROAD-flow-scripts and two timing runs, two threads) | 2 min 4 s | the run at a81eccc |
| `logic` (two bench runs and the reset test in Icarus) | 31 s | the run at a81eccc |
| `signoff run signoff/integrator.toml` (DRC, LVS, extraction, `int_ac`, the layout fault) | 15 s in its checks | the run at a81eccc |
| `make lock`, twenty periods from f0 −25 % at tt | 1 h 20 min | one thread, 31 minutes of it beside a CI run |

The benches take at most two ngspice threads (`RAMP_JOBS`), because sign-off runs eight benches at once: with
three threads each the first complete run took 54 minutes.
