# Design notes

Each design failure met so far, with its cause and its fix. Figures are from the schematic, in the bench and at
the corner named.

## integrator

**Gain.** A0 was 59 dB at tt with the lvt load and output device at L = 0.5 µm, where gm/gds is near 20. We moved
to a W/L = 48/3 pair, an lvt 16/2 load, an lvt 160/1 output device and 150 µA in the second stage. `int_ac` now
gives 71 to 76 dB over the four corners and the swing.

**Phase margin.** With Rz = 1 kΩ and Cc = 2 pF the margin was 69° at tt. Cc is now 1.5 pF and Rz about 8 kΩ. Note
that gm1·Rz is above 1 at ss_cold, so the loop gain has a shelf near 0 dB past the zero. A longer Rz or a 30 µA tail
moved the ss_cold crossover from 27 to 32–47 MHz and the margin down to 68–79°, so either change needs ss_cold
checked again.

**C1.** Two 50 µm plates exceed the 30 µm square that the kit's MIM generator draws, so C1 is eight plates of
24.8 µm.

**Bench reference.** A narrow lvt diode (0.42/8) for VB1 in the bench put the reference device at 0.66 V of V_SD,
because a narrow lvt device has a much higher threshold than the 8 µm cascode. The bench uses an lvt 1/2 diode.

**Loop break.** The L/C break at the op-amp gate takes the pair's gate capacitance off the summing node. With
0.8 pF added there the ff_hot margin falls from 74.9° to 72.8°, so `int_ac` reads about 2° high.

**Input noise.** e_n is 20.7 nV/√Hz at 1 MHz (tt, `.noise`), just over the 20 aimed at. A 30 µA tail would lower
it but breaks the ss_cold margin above, so it is left as it is. The whole ramp's noise is within its row.

**Offset sets the start.** Reset shorts C1, so the ramp started at VH plus the op-amp's offset, and the loop nulls
only the end. A 30-sample `int_start` run gave 1.0 mV of sigma on the code-0 level at tt (1.07 mV at ss_cold),
about 0.4 % of slope at 3 sigma. `integrator_az` now stores the offset: in reset INP sits on VH and node A on
RAMP, so a 5 pF capacitor from A to INP takes the offset, and at the RUN edge A moves to VH, which puts INP at VH
less the offset. The same run gives 0.040 mV of sigma (0.048 mV at ss_cold). The `int_start` deck trims its bench
reference so its first ramp ends at VL, because the mirror's own mismatch otherwise moves the pre-roll shortfall
and read as 0.14 mV of start spread that the locked loop would not see.

**Reset loop through the store.** With the INP switch at w = 4 µm and the A switch at w = 1 µm, the phase margin in
reset fell to 62.7° at ff_hot (75° without the store): Caz carried RAMP back to INP through the two switches'
resistance divider, a positive path. The INP switch is now 12 µm and the A switch 0.84 µm, which gives 70.8°
(a separate reset-state AC run, outside the committed benches).

**Hold level.** INP and A both float through hold, and the INP switch's leftover charge moved RAMP by −3 to −6 mV
before the RUN edge, which made the RUN-edge step larger and raised INL at ss_hot to 0.26 LSB. A 5.5 µm INP dummy
keeps the hold level within 0.5 mV in `int_start`. With the top level's buffered control lines it still sits
2.1 mV low at ss_hot, so INL and DNL there are higher than before the store (0.157 and 0.090 LSB against 0.083
and 0.055, whole circuit on the schematic).

**Noise of the store.** The RUN switch's thermal noise reaches INP. At w = 4 µm the ramp noise rose to 97.7 µVrms
at tt, and the switch is 12 µm wide. The gain in the RUN state falls by about 3 dB with the store (68.8 dB at
ss_hot, RAMP = 1.3 V, under the 70 dB aimed at), most likely through the input device's gate-drain capacitance
onto the floating INP.

**Noise held by the store.** The first store (5 pF through one switch at about 5 MHz) froze the op-amp's wideband
noise at every reset, an offset that every column of a row shares: a reset-state `.noise` of V(INP) − V(A) gave
59 µV rms at tt and 77 µV at ff_hot. kT/C alone
at 5 pF is 31 µV at 85 °C. Caz is now 10 pF in eight of C1's plates, a wide path on WIDE settles the 0.8 V reset
step, and for the last 75 cycles of reset (600 ns) only a 34 kΩ poly resistor joins A to RAMP, a band of about
0.5 MHz. `store_noise` adds the remnant of the wide band, which decays with the narrow path's own time constant and
which a stationary `.noise` cannot see. It gives 30.6 µV at tt and 36.0 µV at ff_hot against 40 (kT/Caz 20.4 and
23.7 µV; reset-loop margin 73° and 61° in the wide phase; `signoff sim ... store_noise`, schematic).

**Three steps at the RUN edge.** The RUN edge moved the store's plate A to VH, dropped the start lift and steered
I_REF at once. The first two ride on the op-amp's offset and on the buffers' skew, and the worst DNL and INL of the
whole circuit sat at codes 0 to 6 at ss_cold and ss_hot (−0.19 and 0.47 LSB). ARM now does the first two, four
cycles into hold, so the ramp rests at its start level before RUN and the RUN edge only steers. `int_start` runs
to code 32 with kit buffers on every line; at tt it gives 0.047 LSB of INL and 0.009 LSB of DNL over the first 32
codes against their own fitted LSB.

**Rz width.** Rz was res_high_po at w = 1 µm, which the kit's generators do not draw. It is now 1.41 µm wide and
34 µm long, the same 24 squares. `int_ac` gives 86.7° at tt and 74.6° at ff_hot on the schematic, as before.

**Via on a half grid point.** In the first drawn core Rz's o1 end was open in LVS. A via centre that fell halfway
between two 5 nm grid points was rounded down, Magic then had no room for a cut and wrote none. The layout script
now snaps every via centre to the grid before it draws the via.

**MIM plate parasitics.** The extracted core has 1.35 pF of wiring capacitance, 481 fF of it on SUM and 685 fF on
RAMP. Most of it is not wiring: the kit's MIM cell extracts 54.5 fF between the terminals of one 24.8 µm plate, so
C1's eight plates add 459 fF between SUM and RAMP. The wires drawn add about 53 fF to SUM and RAMP together.

## vi

**IB pin.** The bias diode and its mirror were first drawn on an inner net, so the OTA tail had no current and X
sat 135 mV above VCM. Both now sit on IB.

**Loop break.** X is shared by the sink, the filter capacitor, the switch and the OTA input, so no wire inside the
block can be cut from a bench. A 10 kΩ gate resistor in front of the input pair gives `vi_ac` a place to inject:
an AC current across it acts as a series voltage in the loop, and its far end drives only a gate. It agreed with a
cut copy under a 1e9 H / 1 F break within 0.2°.

**X offset against I_REF.** A standard-threshold sink with 0.2 V of degeneration put the sink gate near 1 V and the
OTA's output-side input device close to triode. X moved by −1.4 to +5.2 mV over I_REF 0.74 to 1.22 µA, a 0.35 %
bow of I_REF against f0. An lvt sink, a 4/4 input pair and a degenerated mirror load bring the bow to 0.08 %.

**Settling after an f0 step.** The first cut crossed over at 165 kHz with its zero at 80 kHz, and a 0.4 % step in
f0 left 0.13 LSB of INL on a ramp 1.3 µs later. With a 4 µA tail, Rz = 200 kΩ and Cc = 5 pF the crossover is
0.5 MHz at 72° and the same step leaves 0.03 LSB. Ripple rose to 0.35 % at 10 MHz, inside 5 %.

**Reference margin at ss_hot.** With the VB1 drop at 165 kΩ times I_REF the reference device XM0R had 47.9 mV of
saturation margin at ss_hot in `vi_ac`. At 190 kΩ it has 72.6 mV, and 67 to 92 mV at the other corners. The
integrator's source device follows the same drop, and its cascode had 161 mV of margin at ss_cold to give.

**Regulation at 20 MHz.** At ss_cold 2.4 µA through 200 kΩ of sink degeneration left 0.07 V across the sink, so X
sat at 0.552 V. The degeneration is 100 kΩ.

**VB1 from IB.** Feeding the VB1 branch from the bias current would keep M0r's V_SD off f0, but the bias current
spreads from 8.1 to 13.8 µA over the corners, so V_SD would spread from 0.12 to 0.25 V. The branch keeps a copy of
I_REF, which puts M0r at 0.17 to 0.18 V in `vi_ac` at every corner.

**Power-up.** In the first whole-circuit runs the first ramp fell at 0.15 mV a code over its first 100 codes and
0.82 mV over its last 100, because I_REF was not settled 5 µs after the supply started. The filter capacitors on
VB0F and VB1F start at VDD and only the 1 µA copy current pulled them down, X's 4 pF charged from 0 V through C01
alone, and the loop's 160 kHz zero left a slow tail. Each filter node now has a start-up aid (a detector that pulls
the node down until the mirror conducts, whose gate sits at 0 V in operation), a follower clamps the sink gate so
the compensation capacitor never winds down to VSS, the clamp's current charges X up to VCM, and the loop crosses
over at 1.4 MHz with its zero near 0.5 MHz. I_REF settles within 0.1 % 3.1 to 3.9 µs after the supply starts at the
four corners. The price is 59 to 60° of phase margin in `vi_ac` (was 72°) and up to 4.1 % of ripple at 7 MHz,
ff_hot. A ripple filter between the sink gate and the copies was tried and dropped, because the sink gate is the
compensation node and the margin fell to 34°.

**Filter start-up aid.** A single detector for both filter nodes tripped only once VB0F was low enough, and its
shared aid pulled VB1F 0.6 V too low, which recovers only through the 165 kΩ of the VB1 branch. Each node has its
own detector and aid.

## erramp

**Gain.** A five-transistor first stage with an lvt PMOS common-source output reached only 64 dB (72 dB at L = 2),
because the output PMOS sits at 0.4 to 0.5 V of V_SD with OUT at 1.3 V. The first stage is now a folded cascode and
the second an NMOS common-source stage with a long PMOS current-source load. A0 is 108 to 117 dB.

**Transfer loop break.** An L/C break gave noise for the loop gain of the transfer connection, because the island
is purely capacitive there and henry-scale branches leave the AC matrix ill-conditioned. `err_ac` uses Tian's
double injection, with 1 GΩ DC paths for the island and the held VFB. A 1 TΩ path first let the off switches'
leakage pull OUT to 0 V.

**Transfer settling.** With a 10 µA tail the OTA slewed 2 pF at 2.4 V/µs against the 0.45 V step from 1.3 V to
VFB, and the transfer left 0.94 mV of residual. A 20 µA tail, a strong-inversion pair, Cc = 1.2 pF and Rz of
about 6 kΩ settle it. The bench also read VFB only 32 cycles after AZ closed again, before the island recovered,
and now reads it 100 cycles into reset.

**Sampling kick.** V_end read 75 ps into the AZ edge picked up the switch's kick through TRK (0.6 mV). The bench
reads it just before the edge.

**XFR injection.** The output switch put −0.13 fC on VFB as it opened, because the NMOS half has the larger
overdrive near 0.85 V. The NMOS half is now 0.42 µm. The residual is sensitive to the AZ dummy: 0.2 µm of dummy
width moves it by 0.4 mV.

**Tail margin.** With the pair in strong inversion the tail had 53 mV of saturation margin at ss_hot. The bias
diode, tail and bias-leg sinks now run at a quarter of the current density.

**Sampled noise.** Each period the island keeps the OTA's noise at the AZ opening and again when XFR opens, and
the loop carries it into the next ramp. `err_noise` estimates it by `.noise` in the two frozen states, refers the
island to V_end through C_tot/C2 and VFB's share through G, and takes the steady error at L = 1.2. The first
amplifier gave 1563 / 1319 / 1618 / 1813 µV at tt / ss_cold / ss_hot / ff_hot against the 250 µV aimed at. The
attempts, with that figure after each:

| attempt | change | sampled_noise_uv |
|---|---|---|
| 1 | input pair 2/2 to 40/1 (weak inversion, gm about 240 µS), Cc 1.2 to 3.6 pF, C3 1 to 0.25 pF | 663 / 545 / 674 / 772 |
| 2 | C2, C4 and CH doubled (2, 3.2, 0.8 pF) with their switches, Cc 6 pF, Rz 3 kΩ | 525 / 417 / 532 / 629 |
| 3 | RC filter on the PMOS source gates, whose bias legs reached OUT through XM14; 11 kΩ under XM9 and XM10; Cc 7.2 pF | 430 / 363 / 440 / 507 |
| 4 | Cc back to 6 pF (at 7.2 pF the crossover fell to 3.5 MHz at ss_hot and XFR left 1.75 mV of residual) | 439 / 370 / 450 / 520 |
| 5 | 25 µA tail and 22 µm folded sources, so XFR settles at ss_hot (a 0.40 mV residual there had pushed the whole circuit's slope to 0.119 %) | 434 / 366 / 444 / 514 |

What is left is spread from 1 MHz to 2 GHz, mostly kT/C-like: the second stage seen through the AZ switch, the
SENSE path through C2, and the pair. With C_tot/C2 at 2.76 the kT/C of the island alone is about 78 µV a sample
at V_end. C4 later went from 3.2 to 3.0 pF for the loop gain (see crossings), which lowers C_tot/C2 to 2.68 and
the figure to 419 / 353 / 428 / 496 µV. A further halving (C2 at 4 pF, Cc at 12 pF) needs twice the tail current to settle XFR, past the
120 µA budget, so the row is listed with its best figure.

The same bench also follows the charges through one period. In auto-zero VFB floats on CH and follows the island
through C4 (k = C4/(C4 + CH), about 0.8), noise that C2 couples from SENSE above the loop's band moves the island
without changing its charge, and after XFR AZ pulls the island back to VR with VFB following by k. Counted that
way (`sampled_charge_uv`) the estimate is 197 / 164 / 199 / 238 µV. Which of the two referrals holds for the chip
was not settled by a silent transient then, so the row stayed on the first. The offset transient of `referral`
settles it for the charge referral (below).

**Joining the tracking capacitor.** In `fine` C4x (five 1.8 pF plates) joins C4 and the loop gain falls to the
tracking window. The OTA holds the island at VR plus its offset, so a C4x parked on VR would step VFB by about
0.7 V_os when it joins (σ(V_os) about 1.9 mV), and a C4x parked on VFB would load VFB in every transfer. C4x's
island plate ISX now stays on the island while AZ holds it, and leaves with it at the AZ opening together with a
parking capacitor (five 1.68 pF plates), so it holds the island's own level. The park switch XMPK had first been
narrow, and ISX and PARK parted during the transfer and left a slow tail on VFB. At 8 µm it settles them within
reset. `err_xfr` gives VFB's move at the fine edge as −0.006 mV at tt.

**Referral of an island sample.** `sampled_noise` referred the island's voltage to V_end by C_tot/C2 (2.68). In
auto-zero VFB floats on CH and follows the island through C4, so an island sample moves V_end by
(C2 + C3 + C4 (1 − k))/C2, and in `fine` by 1.589 at tt with C4x in. `referral` checks the ratio by a transient:
the OTA's offset rises by 1 mV in auto-zero and vanishes after AZ opens, and the next VFB moves as a ramp ending
1.597 mV low would (tt, 1.005 of the charge ratio). Its first run printed −1.005, because an island stored high
reads as a ramp that ended low; the bench now gives the ratio with the charge ratio's sign.

**Sampled noise in fine.** Counted by its charges, with the ramp's own noise at SENSE and the store's sample, the
steady noise in `fine` at L = 0.35 first read 169 µV at tt against 150. The terms were 248 µV from the island at
the AZ opening and 251 µV from VFB as held, each per period at V_end. Twice the Miller capacitance lowered it only
to 164 µV, and a `.noise` contribution list showed why: 160 µV of the island term came from XMSF, the switch that
joins ISX to the island. Its noise moves charge between ISX and the island and not onto the two together, but the
bench took C4x's plate at the island's voltage. With ISX at its own voltage the same switch adds
C4x (1 − k) v_ISX instead of k C4x v_ISX, and a stand-in test with a noisy resistor in XMSF's place checks it. The
figure is now 96.7 / 81.8 / 98.5 / 115.2 µV at tt / ss_cold / ss_hot / ff_hot (`signoff sim ... err_noise`,
schematic, .noise estimate). The Miller capacitance stays at 6 pF. The ramp path that drives SENSE there first kept its stand-in for C01
at the untrimmed length, and its only check was RAMP's level, which the bench-only source across C1 holds whatever
the mirror carries, so a dead mirror would have passed. It is now trimmed to C1 S and its mirror current and V_SD
are checked, as in the noise bench, and a stand-in test with a mirror at a tenth of I_REF must fail. The figure
moved to 96.7 / 82.0 / 98.7 / 115.0 µV (`signoff sim ... err_noise`, schematic).

**Open-loop gaps.** XFR now lasts 61 cycles, one cycle before AZ closes again (was 56). The VFB kick did not
shrink (343 / 268 mV at the XFR edge and at AZ closing, tt): both are charge sharing at the switch edges. At the
XFR edge OUT (1.30 V) and VFB (0.84 V) share charge, OUT dips, XM13 turns off and XM14 drives VFB up to about
1.18 V for some tens of ns. At AZ closing OUT still sits at VFB's level and drags the island and, through C4, VFB
down. Returning OUT to VR before AZ closes would need another sequencer line.

**Bias leg at ss_cold.** XMBP sinks the PMOS bias leg at VBPC, the gate of the cascodes, so its V_DS is
VDD − V_SD(XM3) − V_SG(XM7). At ss_cold that leaves about 0.44 V for XM3 and XMBP together. The 60 kΩ XRBP took
0.27 V of it, which left XMBP with 10 mV of margin (45 mV at ss_hot), and it carried 3.9 µA instead of 4.35. It was
not in `err_ac`'s margin lists, so no row saw it. No single XRBP length works: at 52 µm XMBP keeps 47 mV at ss_cold
while XM3 drops to 42 mV at ff_hot. A mirror three times as wide gave XMBP only 13 mV, because the leg then drew
more current through XRBP. XM7 and XM8 at L = 0.5 µm lower V_SG by 65 to 110 mV (A0 falls by about 5 dB, to
116 to 122 dB), and a 43 kΩ XRBP splits the wider window. XMBP now has 220 / 85 / 141 / 372 mV and XM3 108 / 115 /
119 / 98 mV (tt / ss_cold / ss_hot / ff_hot, `err_ac`, schematic). `err_ac` now reads XMBP and XMBN, and a test
checks that every OTA device whose drain is not its own gate stands in one of its lists.

**Island switches at low supply.** At ff, 1.71 V, 85 °C with low passives the fine state settled about 3.7 mV
below VL, against 2.0 mV, and the loop never locked. At the XFR edge the OTA's output, which sat at VR in
auto-zero, is joined to VFB at its lock level (0.69 V there). VFB jumps to about 1.15 V, and in fine C4 and C4x
carry the island with it to 1.64 V, 70 mV under VDD, for about 90 ns. The switches on the island and on ISX were
lvt PMOS with their gates at VDD while open, and at that bias a 4/0.35 lvt device carries 114 nA at ff and 85 °C. Zero-volt
sources in series showed 3.6 fC leaving the island through XMAZ and 4.1 fC through XMPK in the fine period of
`err_xfr` at VFB = 0.70 V. The OTA restores that charge through C4 and C4x, so the end moves by about Q/C2. In
acquisition the island rises only to 1.46 V. The jump grows as the lock VFB falls, and the margin to VDD shrinks
with the supply, so the case needs fast transistors, heat and the low supply together. The one fast-hot corner of
sign-off has 1.89 V, `ramp` never reaches FINE, and `make lock` had run the fine state at tt alone.

The switches on the island, ISX and PARK are now standard-Vt PMOS at L = 0.2 µm with twice their lvt width, which
gives XMAZ the on-resistance of the lvt 4/0.35 at 1.3 V at ss_cold. A standard 4/0.2 device leaks 2.4 pA at the
bias above. With the dummy at half of XMAZ (4 µm) the acquisition residual rose by 0.12 to 0.16 mV at every corner,
and at 3.7 µm it lies within 0.07 mV of its earlier value (0.157 / 0.031 / 0.020 / 0.218 mV at tt / ss_cold /
ss_hot / ff_hot at each corner's lock VFB, `signoff sim ... err_xfr`, schematic). The settled ends
−resid − droop/G from `err_xfr` over tt, ss and ff, 1.71, 1.8 and 1.89 V, −20, 27 and 85 °C, low, typical and
high passives and VFB = 0.65, 0.75, 0.85 and 0.95 V (324 runs, schematic, outside CI):

| switches | settled end in fine, mV | settled end in acquisition, mV |
|---|---|---|
| lvt, 4/0.35 for XMAZ | −16.45 to 0.63 (−16.45 at ff 1.71 V 85 °C low passives, VFB 0.65 V) | −0.99 to 0.55 |
| standard Vt, 8/0.2 for XMAZ | −0.20 to 0.48 | −0.84 to 0.37 |

The project rows `end_error_fine_low_supply` and `lock_low_supply` hold the crossing. Before the repair the lock
bench there read a settled end of −7.69 mV in fine and no lock within 100 periods from f0 −25 % or +25 %, and
after it 0.43 mV and 3 ramps (`signoff sim ... lock --corner ff_hot --at vdd=1.71`, extracted core, other blocks
schematic). `make lock CORNER=ff VDD=1.71 TEMP=85 PASSIVES=low PERIODS=16` ran the whole circuit from f0 −25 %
once on each circuit (extracted core, other blocks schematic, about an hour each):

| circuit | periods 5 to 9 (acquisition), mV | periods 10 to 16 (fine), mV | ramps before lock |
|---|---|---|---|
| lvt switches, commit 7e7c0e5 | −0.38 to −0.71 | −1.75, −2.46, −2.97, −3.26, −3.51, −3.66, −3.71 | never |
| standard-Vt switches, commit 4303f93 | −0.21 to −0.51 | −0.34 to −0.24 | 3 (model 3) |

The repaired circuit's fine periods end about 0.7 mV below the model's settled point in fine at this crossing
(0.43 mV), a larger gap than the one noted under whole circuit.

## vco

**Gap.** Delay inverters at L = 4 µm with 10 fF made a 16 ns non-overlap gap. At L = 0.5 µm the gap is 1.1 ns
(ff_hot) to 2.1 ns (ss_cold).

**Spread of f0.** With MIM stage loads, VFB at lock minus the V-I device's threshold scales as f0·R·C, which spread
1.67 times over the corners, so ss_cold reached only 12.5 MHz at 1.25 V and K/f0 fell to 1.45 /V. MOS gate
capacitors as the stage load leave only the resistor's spread, and K/f0 at lock is 1.68 to 1.89 /V.

## whole circuit

**Preset from an unsettled forward path.** With vi still settling, the two forward-path runs gave V_end per hertz
of −114 mV/MHz instead of about −88, the preset missed by 80 mV, and the loop gain computed from the block runs
was 1.40. With vi settled the preset lands within 2.6 mV and L is 0.95 to 1.07 at the four corners. The
forward-path runs now repeat the whole run's first period exactly, power-up included.

**INL after a large correction.** After that 80 mV correction the second ramp showed 1.1 LSB of INL: f0 moved by
10 % in the calibrate period, and I_REF was still settling when the ramp started. It is gone once the preset is
close (0.07 to 0.1 LSB).

**Slope.** Code 0 sat 5.8 mV below VH (the pre-roll of 96 ns less about 40 ns of lag, at the ramp's slope), so the
slope from code 0 to the code-1024 edge was 0.7 % low. The integrator now lifts RAMP by that amount at the RUN edge:
44 fF from the summing node to a node that holds the dump level (about VH) through reset and falls to VSS with RUN.
At tt code 0 now sits at 1.3000 V and the slope is 0.03 % off. The integrator's own offset moved the start under
mismatch until the offset store came in (see integrator).

**End-voltage read.** V_end was first read where the buffered AZ line crossed mid-supply, which caught the start of
the AZ switch's kick through TRK. It is now read at the code-1024 clock edge.

**Start of the ramp at ss.** With the quieter error amplifier (C2 at 2 pF) and the offset store, INL at ss_cold
and ss_hot rose to 0.47 LSB and DNL to 0.19 LSB (0.15 and 0.08 before), all of it over the first codes. The far
end's first step at ss_hot is 0.81 LSB against 0.92 before. A forward-path run with C2 as a plain 2 pF capacitor
gives 0.89, and with the error amplifier's island behind it 0.85, so the larger C2, the island's slower
auto-zero loop and the offset store's RUN-edge step (the hold level sits 2.1 mV low with buffered control lines)
each take a share. Both rows still hold (1 and 0.25 LSB), and it is not mended yet.

**Settled end after the store and C4x.** With the offset store on ARM and C4x in the error amplifier, the whole
circuit settles 0.2 to 0.4 mV from the model's settled point: after one calibrate period from the model's preset
the end is −0.37 / 0.42 / 0.21 / −0.64 mV at tt / ss_cold / ss_hot / ff_hot against the model's −0.16 / 0.04 /
0.04 / −0.27 mV (clean-clone sign-off run at 03914dc, extracted core, other blocks schematic). Before, the two
agreed within 0.17 mV. End error and model agreement hold their rows, but the stretch end error (0.5 mV) is now
missed at ff_hot. The first ramp agrees within 0.41 mV, so the forward line is not the cause. An `err_xfr` with kit
buffers on its control lines, as in the top level, was tried as the model's source of e_res: its residual read
−0.15 / −0.54 / 0.57 mV at tt / ss_cold / ff_hot (VFB = 0.85 V; 0.19 mV at tt with ideal edges), and from it
the model agreed worse at tt
(0.66 mV after one period, 0.92 mV from the 20 mV start, `signoff sim ... ramp`), so the deck keeps ideal edges.
The cause is not isolated yet. The XFR edge's kick on VFB, which the VCO and vi see during calibrate and which no
first ramp has, is the next suspect. With the standard-Vt island switches (erramp) the end after one calibrate
period is −0.34 / 0.41 / 0.21 / −0.49 mV against the model's −0.16 / −0.02 / −0.02 / −0.22 mV (clean-clone
sign-off run at a81eccc), so the stretch end error holds at every corner and the gap is 0.18 to 0.43 mV.

**XFR edge.** At the XFR edge the OTA's output, which sat at VR in auto-zero, is joined to VFB, and VFB jumps to
about 1.13 V for some tens of nanoseconds before the loop pulls it back. The VCO and vi see this, but vi settles
before the next code 0 (INL 0.07 to 0.1 LSB at the four corners).

**Forward path clocked by the bench.** The block forward path, clocked by bench phases at 9.6 and 10.4 MHz, put
V_end 1.7 mV above the whole circuit's at the same f0, and the first ramp ended 1.4 to 2.0 mV below VL at the
four corners. A forward run clocked by the VCO at the preset's VFB (tt) gave V_end 1.76 mV below VL, against
1.74 mV in the whole circuit, so the bench's phases moved a little less charge than the VCO's drivers do. The
forward runs are now clocked by the VCO with its control held at two VFB near lock, which also gives two
in-circuit points of the VCO curve. At tt the model's first ramp then ends 0.111 mV from VL and the transistors'
0.141 mV (`signoff sim ... ramp --corner tt`).

## model

**A transfer cut short.** The first estimate was that an XFR of 2 cycles would move about a quarter of the step
(L near 0.27). `err_xfr` now prints the share of the step that VFB has moved after each cycle of XFR, the difference
of its two runs against the whole pulse: at tt it is -0.82 after one cycle and -0.38 after two, turns positive
after five, and passes 0.99 after 38. When XFR closes, the OTA's output, which sat at VR in auto-zero, is joined to
VFB and slews, and the two runs part only after that. A sequencer with XFR cut to 2 cycles therefore gives a loop
gain near -0.4, and the loop runs away instead of locking slowly. The model takes the share for the length of the
XFR pulse that the sequencer actually gives.

**Sampling instant in the model.** The model reads the sequencer's lines on the rising edge before they change,
so a first draft took the ramp's level one clock before the code-1024 edge, one LSB early. The level at an edge now
counts the cycles of current that ended at that edge, and the end is the level at the edge where AZ opened; the
tests check the first end against the forward line exactly.

## logic

**ready one cycle late.** The logic bench found `ready` rising at cycle 20417 after reset release, one cycle after
the boundary that ends the sixteenth period: the register compared the period count, which itself changes on
that boundary. It now also rises when the count is about to wrap in the last period before ready.

**Codes on the lock ramp.** The lock window is 2.0 mV, and a ramp that ends 0.94 mV off (the lock ramp from f0
+25 % at tt on the model) is 1.2 LSB off at the top codes, so the 64-column check found a code error of 2 there.
The two limits cannot both hold on the lock ramp. The column codes are now judged from the ramp after it, once
the loop has settled (0 to 1 code).

**Slack margin in the flow.** The stock flow repairs timing without the 5 % derate that the final timing check
applies, so its repair aims 0.4 ns past zero for setup and 0.15 ns for hold.

## crossings

**VCO gain at ff hot with high passives.** At ff 1.89 V 85 °C with high passives (a crossing, run outside CI)
K/f0 first read 1.49 /V, which would put the loop gain near 0.75. That figure was read at 10 MHz, from the slope
of ln f0 between sweep points 0.1 V apart. The crossing locks below 10 MHz, and a monotone cubic through the same
sweep gave 1.63 /V there and L = 0.81 with the schematic core. With the drawn core's extracted netlist C1 gains
459 fF of plate parasitics, |b| falls by about 4.5 %, and L fell to 0.79 (K/f0 1.57 /V,
`make loop-gain CORNER=ff VDD=1.89 TEMP=85 PASSIVES=high`). The VCO's poly resistor moves L by about 40 % between
the passive corners, so we raised the transfer gain instead: C4 is 3.0 pF (C2/C4 = 0.66, was 0.625), which lifts L
by 6 % everywhere. The crossings now give L = 0.83 at ff 1.89 V 85 °C with high passives and 1.17 to 1.18 with low
passives, and the sign-off corners 0.95 to 1.07, so the window of 0.8 to 1.2 holds with little to spare at
either end.

## benches

**TEMP and Icarus.** `make ramp CORNER=ff VDD=1.89 TEMP=-20` stopped at the sequencer's compile. Make exports a
variable set on its command line, and iverilog takes TEMP as its temporary folder. The Makefile now unexports TEMP
and TMP, and the ramp bench removes both from the environment that it gives iverilog.

**Crossings script.** `make crossings` stopped at every crossing's set-up with "'str' object has no attribute
'corner_from_arguments'": the deck's name, passed as a parameter called `bench`, hid the `bench` module inside
`run_one`. The parameter is now `deck`, and the error amplifier's crossings were rerun with it.

**VCO curve between sweep points.** Linear interpolation in ln f0 read f0 0.44 % low at 9.6 MHz (tt), about 4 mV
of V_end, because f0 is close to linear in VFB. The bench used to scale the sweep to the f0 that two whole-circuit
periods measured, which hid the error. A monotone cubic through the sweep reads the in-circuit f0 within 0.01 %.

**Forward path as a block run.** Two whole first periods took 5.3 minutes of the ramp bench at tt. The forward
path now runs as a block (`benches/forward.sp`: bias, vi, integrator, error amplifier as the far-end load, column
load), clocked by bench phases at 9.6 and 10.4 MHz beside the VCO sweep and `err_xfr`, and the block runs take
2.3 minutes. Its V_end reads 1.7 mV above the whole circuit's at the same f0 at tt, with or without the error
amplifier on SENSE, so the difference comes with the clock phases (the bench's edges and gaps against the VCO's
drivers). The first ramp then ends 1.5 mV from VL, and one calibrate period leaves (1 − L) of it: 0.02 mV at tt.

**Make targets on the drawn core.** Once the core had a layout key, sign-off simulated its extracted netlist
while `make ramp` and `make lock` still built their netlist from the schematic, which no longer carries wire
loads. C1's plate parasitics (459 fF) then moved the lock f0 at tt from 9.52 MHz (sign-off) to 9.10 MHz (make
lock). The make targets now run `make extract` first and take the drawn core's extracted netlist, as sign-off does.

**Mirror current on the extracted core.** The first mismatch bench read the integrator's source current as
`@m.xint.xcore.xm0[id]`, which exists on the schematic only: with the drawn core extracted its devices are
renumbered and the run failed. The bench now steers the mirror into SUM with reset open and reads the current in
a bench source that holds SUM at VH.

**Forward runs without VL.** The forward-path runs save no VL, and the end-of-ramp reader first fell back to the
nominal 0.5 V wherever VL was missing, which would also have hidden a whole run that lost its VL column. The
reader now takes VL only where it is asked to and fails when the column is missing.

**Measures as figures.** Every ngspice `meas` prints a `name = value` line, which the sign-off tool records as a
figure. The decks compute with vector arithmetic, or send `meas` output to /dev/null, and quit with an error when
a check fails.

**Signed margins.** `vi_ac`'s saturation margin first took the magnitude of V_DS − V_DSAT, which would read a
device in triode as saturated. It is now signed, from the magnitudes of V_DS and V_DSAT.

**Trimmed noise stand-in.** Trimming the stand-in resistor to the lock current made the mirror-current check
nearly true by construction. The bench now fails first when the untrimmed resistor gives a current more than
25 % from the lock current (a dead or railed reference read 16 % of it and failed).

**Code-0 level of the forward runs.** The first ramp bench with the model read the code-0 level through the
per-code sampler with one code, which refuses fewer than three codes, and the run failed after its block runs. It
now samples SENSE at the code-0 edge itself.

**CI time with the model's benches.** The first complete sign-off with the model, `lock`, `logic` and `flow` took
54 minutes. Sign-off runs eight benches at once, and the ramp and lock benches each ran three ngspice threads, so
the block runs of the four ramps took 26 minutes instead of 9, and `ramp_step`, whose rows come after the locked
ones, started only after them. The ramp bench now places one forward run near lock from two short slope runs
(b from them, the level from the forward run), runs the 20 mV step at tt as a second whole circuit beside the
first, and takes two threads; `lock` sweeps five points on one thread. The next clean-clone run took 27 minutes.

**A fault that crashed its bench.** With C4 at half size the model never locked at tt and ff_hot, and the lock
bench exited with an error. Sign-off counted that as a row with no value, not as a row that went from pass to
fail, so the fault was not caught. The bench now prints a loop that never locks within its 100 periods, or that
starts outside the VFB window, as `lock_periods` = 100, which the row misses.
