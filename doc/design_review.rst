Design review
=============

The plan was reviewed before design by reviewers who had no part in it and got only the requirements and the plan. Each finding was worked as a concrete case and the plan was fixed. A second review of the revised plan added the last four rows. Where the test is a row that is not met or not built yet, the row stands in the pending list under the same name.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Trimmed to 0.20 V at 27 C and 0.55 V, an ff die at 70 C and 0.58 V needs a well near or below 0.05 V
     - serious
     - Minimum-length discharge devices in fingers of at most 7.5 um, NMOS at least 90% of a stage's delay, and a well-range budget (ff_hot at least 0.08 V, ss_cold at most 0.37 V after trim). Likely out of reach at ff_hot, because the well cannot go below 0 V.
     - Replica runs at ff 27 C/0.55 V against 70 C/0.58 V and at ss 27 C/0.55 V against 0 C/0.52 V (design note on the replica well range); rows ``well_after_trim`` and ``delay_error_after_trim``
   * - The delay figure read the reference path, the shifters' loads differed and clock-buffer skew was not counted
     - serious
     - Identical driver chains, shifters and buffers on MUX and CKL, the control clock taken from the REF buffer with a matched dummy on FB, and d = t(MUX falls) - t(CKL rises)
     - ``delay_error_pct`` of the loop and trim benches
   * - The kill delay sat in the well, so a forward-biased well shortened it from 40 ns to under 17 ns
     - serious
     - The starved device and its mirror sit in the grounded substrate
     - Row ``kill_delay`` (30 to 55 ns at every forced well step from 0.05 to 0.40 V, every corner)
   * - The loop re-centres the well on the supply square wave, so a window from the onset reads the shift as ripple
     - serious
     - Square waves centred on the corner's supplies, ripple read over the last 5 us after the loop has settled into the noise, the mean shift printed as ``shift_mv``, worst of two noise phases. Hold gear is the fallback.
     - Ripple bench, rows ``well_ripple`` and ``well_ripple_stretch``
   * - Loop gain counted on C1 alone, and the lock budget did not close
     - serious
     - Gain on C1 + C2 with the MIM corners, base pump current near 1.4 uA, boost on detector pulses longer than about 10 ns
     - Rows ``lock_from_enable`` (trim bench) and ``loop_lock_cycles`` (loop bench at tt)
   * - Charge-pump offset of 0.7 to 3 ns near a 0.05 V well at ff_hot
     - serious
     - Current-steering pump whose sources stay on, drain-side switches into C1 or a dummy node held at V(C1), reset pulse longer than the pump's switching
     - Row ``detector_offset`` at 0.05 and 0.40 V, every corner
   * - With EN low and no clock at power-up the synchroniser could keep RUN high and pump the well to the limit
     - serious
     - EN low clears RUN and the synchroniser asynchronously, SEL decoded from TRIM without a clock
     - Row ``powerup_well`` (EN low and BCLK stopped for 10 us after the supplies ramp); the reset test in Icarus is pending as ``logic_reset``
   * - The well limit overlapped the legal range and watched the lagging node
     - serious
     - Comparator on C1 against 0.8 VDDL from a res_high_po divider, driver output range to 0.48 V
     - Row ``long_code_well`` (code 15 at ss_cold, at most 0.48 V); the crossing of ss transistors with low resistors is pending
   * - The trim could be sequenced wrongly and accept a wrong code
     - serious
     - EN low for at least 4 cycles before each code, failure on equal codes, falling or too steep readings, clipped readings and far extrapolation
     - Trim procedure tests on synthetic readings; ``code`` printed by the trim bench at every corner
   * - Three whole-macro transients a corner would not fit in CI
     - serious
     - Fewer, heavier stages, readings from a preset well, ripple in its own bench, the loop bench at tt only
     - Bench run times printed by the test script; CPU per beat cycle in the README
   * - Miller capacitor of 17 to 32 pF with a 2 uA input stage
     - minor
     - Input pair in strong inversion or degenerated, Cc near 5 pF
     - Rows ``driver_phase_margin`` and ``driver_unity_gain``
   * - Phase margin of 57 to 62 degrees at 250 kHz with 12 uA into 105 pF
     - minor
     - Unity-gain bandwidth at most 200 kHz at ff_hot
     - Rows ``driver_phase_margin`` and ``driver_unity_gain`` at every corner
   * - Ripple split left out the deep n-well's coupling of VDDA and the chain's own kick on the well
     - minor
     - Both added to the budget, n+ area balanced per stage, the replica's p-well on the 100 pF node
     - Ripple bench
   * - The lock scan ran into the noise window
     - minor
     - Ripple has its own bench
     - Trim bench
   * - The mismatch figure left out the detector and was quantised by the well steps
     - minor
     - The replica bench includes the detector and pump and interpolates the zero of the net pump charge
     - Row ``well_mismatch`` (30 samples)
   * - The control clock loaded one shifter only
     - minor
     - Matched dummy on the FB buffer
     - ``delay_error_pct`` of the loop bench
   * - The clock buffer's rise and fall skew was not counted
     - minor
     - The delay is measured from CKL, after the clock buffer
     - ``delay_error_pct`` of the loop bench
   * - Mismatch of the drivers, shifters, detector and pump shifts the lock point in time (about 10 ns at the budgeted 30 mV), which trim cannot remove and no row measured
     - serious
     - The replica bench interpolates the replica delay at the zero-charge well, so the time offset of every matched pair counts
     - Row ``lock_delay_mismatch`` (30 samples, 3 sigma within 4%)
   * - The well limit at 0.8 VDDL lets the well settle near 0.46 V at VDDL 0.58 V, above the specification's 0.40 V
     - serious
     - Open. A reference that does not follow VDDL, between 0.37 and 0.40 V with offset and overshoot, is not built yet.
     - Row ``long_code_well_range`` (code 15 at ss_cold, VDDL 0.52 and 0.58 V, at most 0.40 V). It passes there only because the well does not follow C1 at that corner (pending item ``well_follow_ss_cold``), and the reference is the pending item ``well_limit_reference``
   * - Codes 4 and 12 cannot both lock inside the readable range at every process
     - serious
     - The trim reads code 8 first, then code 12 below 0.20 V or code 4 above it, and a clipped first reading takes codes 12 and 15 or 0 and 4
     - Trim procedure tests ``plan-*``; trim bench at every corner
   * - The model bench had no temperature ramp and compared the wells at the model's own code
     - serious
     - The model is not built yet. Its sweeps must cover 0, 27 and 70 C and both VDDL ends, it must run the ramp, and the wells must be compared at the code that the transistor trim found.
     - Row ``model_agreement``, pending until the model is built
