Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst
corner with real loads. A second reading of the plan and the specification added Q1 to Q4. Each row names
the test or run that covers it now.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C2 closed onto the ladder end mid-ramp dips the far end by 1.5 to 2 LSB one code later
       (DNL 1 to 2 LSB).
     - serious
     - C2 tracks SENSE from reset to the code-1024 edge, so it is a constant 1 pF of far-end load.
     - ``ramp`` dnl and inl rows; ``docs/ramp_ends_dnl.png`` (DNL over codes 980 to 1022).
   * - R2
     - With the transfer's sign reversed the loop is positive and runs VFB to a rail from f0 -25 %.
     - serious
     - dVFB = +(C2/C4)(V_end - VL) with f0 rising with VFB.
     - ``err_xfr`` prints xfr_gain, held positive by the project row ``xfr_gain``; ``ramp`` prints
       vco_k_sign and fails on a falling f0(VFB); the locked row ``lock`` starts the model from f0 -25 % and
       +25 % at every corner with the transfer's signed gain from that corner's ``err_xfr``.
   * - R3
     - A short pre-roll leaves code 0 up to 1.3 LSB off its line.
     - serious
     - N_PRE = 12, integrator designed for 70 degrees of phase margin with ladder and C2.
     - ``int_ac`` at vramp 0.5, 0.9 and 1.3 V at every corner; ``docs/ramp_ends_dnl.png`` (codes 0 to 31).
   * - R4
     - The preset misses the far-end lag, and one period keeps \|1 - L\| of the preset's error.
     - serious
     - Forward path from one block run at two f0 (V_end per hertz and intercept); L held within 0.8 to 1.2.
     - ``ramp`` prints loop_gain at every corner, from its own transfer, VCO and forward-path runs;
       ``ramp`` prints step_loop_gain_measured at tt from its run off VL; the locked row ``model_agreement`` and the project rows
       ``model_first_ramp`` and ``model_step`` (see P1).
   * - R5
     - Switches at Vref = 1.0 V do not conduct at ss_cold, and the tracking path lags.
     - serious
     - Vref = 1.3 V with PMOS switches, lvt transmission gate for TRK, R_TRK C2 within 2 ns.
     - ``ramp`` end_error at ss_cold; tracking lag in the ``err_xfr`` residual.
   * - R6
     - Standard PMOS leaves the integrator's input pair and the V-I OTA in triode at 1.71 V.
     - serious
     - lvt PMOS for the integrator load and output device and the V-I OTA pair.
     - project rows ``sat_integrator``, ``sat_error_amp`` and ``sat_vi`` (sat_margin_mv of ``int_ac``,
       ``err_ac`` and ``vi_ac``) and ``mirror_vsd`` (m0_vsd_mv of ``rc_ac``) at every corner. The VCO and bias
       stacks print none.
   * - R7
     - A frozen C01 leaves the noise bench with no reference current, so the noise row passes on a dead
       mirror.
     - serious
     - A kit poly resistor of 1/(f0 C01) stands in for C01 in ``noise`` and ``vi_ac``.
     - ``noise`` fails when the untrimmed stand-in gives a current more than 25 % from the lock current
       C1 S, trims it to that current, prints mirror_ua and fails when it is more than 5 % from it.
   * - R8
     - Two stacked PMOS diodes and a one-transistor regulator do not fit at 1.71 V.
     - serious
     - Wide-swing cascode reference with its own VB1; regulator with level-shifting followers.
     - ``vi_ac`` and ``rc_ac`` at ss_cold; m0_vsd_mv printed by ``rc_ac``.
   * - R9
     - The error amplifier's finite gain leaves up to 1.1 mV of end error at 60 dB.
     - serious
     - Two-stage OTA with A0 of 80 dB or more.
     - ``err_ac`` prints a0_db; project row ``residual`` on ``err_xfr``; ``ramp`` end_error.
   * - R10
     - C01 and the error amplifier sharing the Vref pin add 2.6 to 3.6 mV of random end error.
     - serious
     - The OTA and C3 reference VR, which is VH in the top level.
     - ``ramp`` end_error; project row ``vr_ripple`` on ``ramp``.
   * - R11
     - Floating island and an open-loop OTA during the ramp (VFB follows SENSE, output leaks at ff_hot).
     - serious
     - AZ closed from reset to the code-1024 edge; AZ opens first, then TRK; XFR joins the output to VFB.
     - project rows ``xfr_gain`` and ``droop`` on ``err_xfr`` at every corner; ``ramp`` inl at ff_hot.
   * - R12
     - VFB at lock out of the OTA's swing at ss_cold for a +25 % start.
     - serious
     - f0 rises with VFB and the VCO puts lock mid-swing.
     - ``ramp`` prints vco_f0_min_mhz, vco_f0_max_mhz and vpre_v at every corner; ``lock`` from f0 +/-25 %
       at every corner on the model, whose VFB is clamped to the swing that ``err_swing`` measures (where the
       open-loop gain stays within 6 dB of its peak) and to the span of the VCO sweep.

Second review (Q1 to Q4)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With a dead or inverted transfer, a ramp preset close to lock still passes end_error after one
       period, because nothing starts away from lock.
     - serious
     - A whole-circuit run whose preset puts the first ramp's end about 20 mV off VL must cut that
       error at least threefold in one calibrate period.
     - project row ``loop_cut`` on ``ramp``'s run from 20 mV off VL at tt; ``make lock`` (whole circuit on transistors at tt from
       f0 -25 % and +25 %) locks in 3 periods from either start.
   * - Q2
     - C2's ramp current (C2 S = 98 nA) through a single-stage auto-zeroed OTA freezes an input error of
       C2 S/gm, 0.6 to 1 mV at V_end.
     - serious
     - The error amplifier is a two-stage Miller OTA, whose DC gain carries that current with a
       negligible input error. The term is now in the end-error budget.
     - ``err_xfr`` runs SENSE falling at S until AZ opens and prints resid_mv.
   * - Q3
     - A 1 GOhm DC path across C1 in the noise bench needs 980 V, so the operating point rails and the
       noise row passes on a dead circuit.
     - serious
     - 0.4 V in series with 1 MH across C1 sets RAMP to 0.9 V at DC and is open in band.
     - ``noise`` fails unless RAMP is within 20 mV of 0.9 V, the summing node is at VH and both mirror
       devices keep 100 mV of V_SD.
   * - Q4
     - Start-of-ramp errors (integrator offset, the pre-roll) become slope error, about 0.7 % low with no
       offset, which no row measures.
     - serious
     - A 44 fF step into the summing node at the RUN edge lifts the start by the pre-roll shortfall, so
       code 0 lands at VH. The integrator's offset is stored in reset (S3), so under mismatch the start no
       longer moves by it.
     - project row ``slope`` on ``ramp`` at every corner; project row ``slope_mismatch`` on ``mismatch``.

Review of the first whole circuit (S1 to S7)
--------------------------------------------

The blocks and benches of the first whole circuit were read as a designer would read them, and S1, S2, S3 and S7
were reproduced by runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``make ramp CORNER=ff VDD=1.89 TEMP=-20`` stopped at the sequencer's compile, because Make exports TEMP
       and Icarus takes it as its temporary folder.
     - serious
     - The Makefile no longer exports TEMP and TMP, and ``scripts/ramp.py`` drops both from the environment it
       gives Icarus.
     - ``tests/test_make_temp.py`` compiles through Make with TEMP=-20 and through the ramp bench's own compile
       step with TEMP=-20 set, and checks that Icarus still fails with such a TEMP.
   * - S2
     - The OTA's noise sampled at the AZ and XFR openings reaches V_end through C_tot/C2, about 1.4 mV rms a
       period at tt, and a loop with L near 1 passes it to the next ramp as row noise.
     - serious
     - ``benches/err_noise.sp`` estimates it by ``.noise`` in the auto-zero and transfer states. The OTA was
       redesigned (a weak-inversion input pair, filtered and degenerated current sources, Cc 6 pF, C2 2 pF,
       C3 0.25 pF), from 1563 to 419 uV at tt. XFR now ends one cycle before AZ closes. The figure was then
       recounted by its charges and the loop given a tracking gain (R3 and Q2 of the later reviews).
     - project row ``sampled_noise`` on ``err_noise`` at every corner; the attempts are in
       ``docs/design-notes.md``.
   * - S3
     - The integrator's offset sets the ramp's start: sigma 1.04 mV at tt in a 30-sample run, 0.4 % of slope at
       3 sigma against +/-0.1 %.
     - serious
     - ``integrator_az`` stores the op-amp's offset on a 5 pF capacitor in reset and places it in series with
       the non-inverting input from the RUN edge, so RAMP starts at VH. The start's sigma falls from 1.0 mV to
       0.04 mV at tt (30 samples of ``int_start``).
     - project row ``slope_mismatch`` on ``mismatch`` (30 samples, 3 sigma); ``slope`` on ``ramp`` at every
       corner.
   * - S4
     - A loop with L = 0.3 still passes end_error after one period from a close preset, and ``loop_cut`` runs
       at tt alone.
     - serious
     - A project row holds the loop gain within 0.8 to 1.2 at every corner.
     - project row ``loop_gain`` on ``ramp`` at every corner.
   * - S5
     - Saturation margins, the residual, the droop and the ripple on VR printed but gated nothing; ``vi_ac`` read
       47.9 mV of margin at ss_hot.
     - serious
     - Project rows at every corner. The vi reference's VB1 drop is 190 kOhm times I_REF (was 165 kOhm), which
       gives its source device 73 mV of margin at ss_hot. The margins also take in the integrator's regulator
       and dump buffer and the error amplifier's output stage and folded sources.
     - project rows ``sat_integrator``, ``sat_error_amp``, ``sat_vi`` (each at least 50 mV), ``mirror_vsd``
       (at least 100 mV), ``residual`` (+/-0.7 mV), ``droop`` (+/-200 uV) and ``vr_ripple`` (at most 100 uV).
   * - S6
     - K/f0 read 1.49 /V at the ff 1.89 V 85 C crossing with high passives, so L would be about 0.75.
     - minor
     - That figure was read at 10 MHz from a slope of ln f0 between sweep points 0.1 V apart. Read at the
       crossing's own lock f0 from a monotone cubic through the sweep, K/f0 is 1.57 /V with the extracted core,
       and L was 0.79. C2/C4 is now 0.66 (was 0.625), which lifts L by 6 % at every corner and crossing.
     - ``make loop-gain CORNER=ff VDD=1.89 TEMP=85 PASSIVES=high``, run outside CI; the crossings table of the
       README.
   * - S7
     - A clean-clone CI beside two more whole-circuit runs took 41 minutes, and ``ramp`` passed its 40-minute
       time-out at every corner.
     - serious
     - The forward path is a block run (``benches/forward.sp``, clocked by the bench at two f0), which runs
       beside the VCO sweep and ``err_xfr``. The block runs took 2.3 minutes at tt against 5.3 before.
     - The CI time in the README, from a clean-clone run.

Review of the plan's second part (P1 to P5)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - ``lock`` with whole first periods, ``mismatch`` with a sweep a sample and the model's fault came to about
       385 core-minutes against the 240 of a 30-minute CI on 8 cores.
     - serious
     - ``mismatch`` runs ``err_xfr``, a mirror operating point and a short integrator run a sample; the forward
       path is one block run near lock, placed by two short slope runs; ``lock`` runs no whole-circuit period
       (five sweep points, the slope runs, ``err_xfr`` and ``err_swing`` on one thread); the 20 mV step is a
       second whole run inside ``ramp`` at tt, beside the first, on the same block runs; benches take at most
       two ngspice threads.
     - The CI time in the README: 27 min 8 s on a clean clone (54 min before these cuts, with three threads a
       bench).
   * - P4
     - The drawn core as planned broke its benches and LVS: ``@m`` parameters that extraction renumbers, C1's
       first terminal on the bottom plates, Rz at a width that no generator draws.
     - serious
     - ``int_ac`` reads its saturation margins from bench-side copies of the core's devices, driven to the
       core's node voltages; ``mismatch`` reads the mirror current where it leaves the core at SUM. C1's top
       plates carry SUM. Rz is 1.41 um wide and 34 um long.
     - ``signoff run signoff/integrator.toml`` (DRC, LVS, ``pm_integrator`` on the extracted netlist) and the
       extracted core in every bench of ``signoff/gabramp.toml``.
   * - P1
     - A preset at e = 0 hides the model's errors: the loop settles at e* = e_res + d/G, and one period after
       the preset leaves e* + (1 - L) delta, so a model with G halved or reversed, or its intercept 10 mV off,
       still agrees within 1 mV at L near 1.
     - serious
     - ``ramp`` presets VFB at the model's settled point and compares the model's first-ramp end with the
       transistors' at every corner, and at tt runs a second whole circuit from a 20 mV start and compares the
       model's second end with it.
     - locked row ``model_agreement``; project rows ``model_first_ramp`` (ramp.model_first_diff_mv, 1 mV,
       every corner) and ``model_step`` (ramp.step_model_diff_mv, 1 mV, tt);
       ``tests/test_model_agreement.py``: G halved and G reversed fail ``model_step``, the intercept moved
       5 mV either way fails ``model_first_ramp``, and G halved passes ``model_agreement``, as the finding says.
   * - P2
     - f is close to linear in VFB, so ln f bends: linear interpolation in ln f between points 0.1 V apart
       reads f up to 0.66 % low, 5 mV of V_end.
     - serious
     - The model and the ramp bench read the sweep through a monotone cubic (Fritsch and Carlson) in ln f, and
       the sweep is scaled through the f0 that the VCO-clocked forward runs measure at two VFB near lock.
     - ``tests/test_model.py`` reads a linear f(V) with points 0.1 V apart within 0.1 % half-way between them
       (linear interpolation in ln f is 0.72 % low there); ``tests/test_ramp_measure.py`` on the correction.
   * - P5
     - Logic checks and the model pass a broken sequencer: N_XFR = 2 settles part of the step while
       non-overlap, order, ``ready`` and the model's lock all pass.
     - serious
     - One table of counts (``rtl/seq_pkg.sv``) read by ``seq.sv``, the bench decks (``build/seq_counts.spice``)
       and the ramp bench; the model runs under ``seq.sv`` and moves VFB by the share of the step that the
       XFR pulse's own length moves, from the per-cycle shares that ``err_xfr`` prints; ``logic`` checks every
       output's level at every cycle against counts typed in the bench.
     - planted fault ``tests/faults/xfr_cut_to_two_cycles.patch`` must fail ``logic_bench`` (339 failed checks:
       the XFR boundary in every period, and no lock, since two cycles move -0.38 of the step at tt);
       ``tests/test_model.py`` runs the model under a sequencer with XFR cut to 2 and 3 cycles.

Review of the second landing (R1 to R4)
---------------------------------------

The netlists and benches of the second landing and a clean-clone CI run were read as a designer would read them.
R1 to R4 here are this review's own numbers, apart from those of the first review above.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The RUN edge moved the store's plate A to VH, dropped the start lift and steered I_REF at once, so the
       whole circuit's worst DNL and INL sat at codes 0 to 6 at ss_cold and ss_hot (-0.19 and 0.47 LSB).
     - serious
     - A sequencer line ARM, four cycles into hold, moves A to VH and drops the lift; the RUN edge only steers.
       The store's dummies were trimmed again with kit buffers on the lines.
     - ``int_start`` to code 32 with kit buffers, printing the first codes' INL and DNL against their own
       fitted LSB; ``mismatch`` prints dnl_first_lsb for each of 30 samples, held by the project row
       ``dnl_first_mismatch`` (at most 0.25 LSB, mean + 3 sigma); ``ramp`` inl and dnl rows at every corner; the
       logic bench checks ARM at every cycle.
   * - R2
     - Each reset froze the op-amp's wideband noise on the store, 59 uV at tt and 77 uV at ff_hot, an offset
       of the whole ramp that every column of a row shares.
     - serious
     - Caz 10 pF; the wide path on WIDE settles the reset step, then a 34 kOhm poly resistor leaves a band of
       about 0.5 MHz for the last 600 ns of reset (N_QUIET = 75).
     - ``store_noise`` (reset-state ``.noise``, kT/Caz on its own line, the wide band's remnant added), held by
       the project row ``store_noise`` (at most 40 uV) at every corner; the planted fault
       ``tests/faults/store_narrow_phase_skipped.patch`` must fail it.
   * - R3
     - ``sampled_noise`` referred the island's voltage by C_tot/C2, which the circuit does not have, and left
       out the ramp's own noise at SENSE and the store's sample.
     - serious
     - ``err_noise`` counts the charge that each period leaves: the island at the AZ opening with the ramp path
       driving SENSE (its stand-in for C01 trimmed to C1 S, its mirror's current and V_SD checked), VFB as held
       after AZ closes, and the store's sample at its row's limit, an upper bound. C4x's island plate is taken
       at its own voltage.
     - ``referral`` (a 1 mV offset that rises in auto-zero and vanishes after AZ opens, transient) against
       ``err_noise``'s charge ratio, project row ``referral`` (0.9 to 1.1) at every corner; project row
       ``sampled_noise`` (at most 150 uV) at every corner; ``tests/test_err_noise.py`` on stand-ins with known
       answers.
   * - R4
     - ``sampled_noise`` had been listed as out of reach.
     - serious
     - Not asked for: R3 changed the figure and the design, and with the tracking gain (Q2 below) the row is
       met.
     - as R3.

Review of the plan's third part (Q1, Q2)
----------------------------------------

The plan's sections on row noise, the first codes and the modes were read against the netlists, with cases worked
by hand from the kit's mismatch coefficients. Q3 to Q5 of that review concern the gain modes, which are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The store's row cannot be met with Caz = 5 pF (kT/C 31 uV at 85 C), and a stationary ``.noise`` cannot
       see what the wide band leaves.
     - serious
     - Caz 10 pF and the narrow band for 600 ns (R2); the bench adds e^(-2t/tau) of the wide band's variance.
     - ``store_noise`` at every corner.
   * - Q2
     - Joining C4x moves VFB: the island sits at VR plus the OTA's offset, so a plate parked on VR steps VFB by
       about 0.7 V_os, and a plate parked on VFB loads it in every transfer.
     - serious
     - C4x's island plate stays on the island while AZ holds it and leaves with it, with a parking capacitor of
       its own, at the AZ opening; FINE joins it N_ACQ = 8 periods after power-up, at cycle 32 of the period.
     - ``mismatch`` prints fine_step_mv for each sample, project row ``fine_step`` (+/-0.3 mV, mean +/- 3 sigma);
       project row ``loop_gain_track`` (0.2 to 0.35) on ``ramp``; ``pm_transfer`` and the share table in both
       states (``err_ac``, ``err_xfr``); ``referral`` with C4x joined; the locked row ``lock`` counts through the
       fine edge; the model applies the step on its ``fine`` line.

Fine state at the crossings (C1)
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In fine at ff, 1.71 V, 85 C the XFR kick lifts the island near VDD, off lvt switches leak, and the end
       settles 3.7 mV low.
     - serious
     - Standard-Vt switches on the island, ISX and PARK.
     - ``end_error_fine_low_supply``, ``lock_low_supply``.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - #
     - Finding
     - Fix
   * - m1
     - The tracking lag S R_TRK C2 was missing from the end-error budget.
     - Added, 0.2 mV at 2 ns.
   * - m2
     - Block currents added to 1.10 mA against a 1.0 mA aim.
     - Block budgets cut, total aim 0.95 mA; ``ramp`` prints idd_ma.
   * - m3
     - A fault on a ramp row costs about an hour of CPU.
     - Faults aim at short benches (``int_ac``).
   * - m4
     - The lock count ignored the residual.
     - L held within 0.8 to 1.2.
   * - m5
     - Injection and droop on VFB refer to V_end through C4/C2, not through K.
     - Budget line rewritten.
   * - m6
     - 15 MHz at ss_cold needs VFB above the OTA's swing.
     - VCO range 7 to 13.5 MHz.
   * - m7
     - The I_REF settling term was too pessimistic.
     - Under 0.05 LSB.
   * - m8
     - TRK passes the mid-rail conduction hole of a standard transmission gate.
     - TRK, PRE and the XFR output switch are lvt transmission gates.
   * - m9
     - The transfer connection's stability was benched nowhere.
     - ``err_ac`` prints pm_xfr_deg, held by the project row ``pm_transfer``.
   * - m10
     - A dump node on the VH pin steps VH at each RUN edge.
     - The integrator has a buffered dump node of its own.
   * - m11
     - Comparator pairs tied straight to the ramp lose their tail at ss_cold.
     - The bench's comparators are coupled through capacitors and auto-zeroed.
