Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through it at the worst
corner with real loads. A second reading of the plan and the specification added Q1 to Q4. Each row names
the test or run that covers it now. "Pending" means the covering part is not built yet and stands in
``signoff/pending``.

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
       vco_k_sign and fails on a falling f0(VFB); ``lock`` at +/-25 % is pending.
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
       ``ramp_step`` prints loop_gain_measured at tt;
       model_agreement is pending until the model exists.
   * - R5
     - Switches at Vref = 1.0 V do not conduct at ss_cold, and the tracking path lags.
     - serious
     - Vref = 1.3 V with PMOS switches, lvt transmission gate for TRK, R_TRK C2 within 2 ns.
     - ``ramp`` end_error at ss_cold; tracking lag in the ``err_xfr`` residual.
   * - R6
     - Standard PMOS leaves the integrator's input pair and the V-I OTA in triode at 1.71 V.
     - serious
     - lvt PMOS for the integrator load and output device and the V-I OTA pair.
     - sat_margin_mv printed by ``int_ac``, ``err_ac`` and ``vi_ac`` (V-I OTA, sink and reference), m0_vsd_mv
       by ``rc_ac``, at every corner. The VCO and bias stacks print none.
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
     - ``err_ac`` prints a0_db; ``err_xfr`` prints resid_mv; ``ramp`` end_error.
   * - R10
     - C01 and the error amplifier sharing the Vref pin add 2.6 to 3.6 mV of random end error.
     - serious
     - The OTA and C3 reference VR, which is VH in the top level.
     - ``ramp`` end_error; ``ramp`` prints vr_ripple_uv.
   * - R11
     - Floating island and an open-loop OTA during the ramp (VFB follows SENSE, output leaks at ff_hot).
     - serious
     - AZ closed from reset to the code-1024 edge; AZ opens first, then TRK; XFR joins the output to VFB.
     - ``err_xfr`` prints xfr_gain and droop_uv at every corner; ``ramp`` inl at ff_hot.
   * - R12
     - VFB at lock out of the OTA's swing at ss_cold for a +25 % start.
     - serious
     - f0 rises with VFB and the VCO puts lock mid-swing.
     - ``ramp`` prints vco_f0_min_mhz, vco_f0_max_mhz and vpre_v at every corner; ``lock`` is pending.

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
     - project row ``loop_cut`` on ``ramp_step`` at tt; the transistor ``make lock`` run is pending.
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
       code 0 lands at VH. The integrator's offset is not cancelled in reset yet, so under mismatch the start
       still moves by that offset.
     - project row ``slope`` on ``ramp`` at every corner; integrator mismatch is pending with the mismatch
       bench.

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
