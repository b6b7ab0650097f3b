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

Review of the first cut
-----------------------

The first cut locked at tt only. A review of its netlists and waveforms measured the faults below, each as a failing case. Figures after a fix name the bench that gives them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The kit's pw2dn diode on the well (area 3000, perimeter 240) leaves a node of about 3e-13 ohm, so its transient current follows the solver's tolerance: 85 uA sunk at 0.3 V, 13.7 uA sourced with reltol 1e-6, the well at 176 mV with a 1 ns step and 47 mV with 0.5 ns after 0.81 us from 0.20 V
     - serious
     - The diode stays out of every transient, with the reason in the replica cell (its junction capacitance, well under 1% of the well's, is all it adds). The drawn replica's extraction is checked for it.
     - Rows ``timestep_replica_well`` and ``timestep_domain_well`` (four cycles from a preset at 1 ns and 0.5 ns maximum step, within 1 mV); the replica's extracted netlist
   * - The supply square waves sat at the corner's supply minus half the noise until the noise started, so the ripple bench locked at 0.525 V and opened on a 109 mV re-lock
     - serious
     - Both waves are centred on the corner's supplies from t = 0, the bench prints the mean VDDL and VDDA of the quiet and the noisy window, and the window opens 15 cycles after the noise starts
     - Ripple bench (``quiet_logic_mv``, ``noisy_logic_mv`` and the analog pair)
   * - The clamps held C1, C2 and the wells at 0 V until RUN rose, so a well preset at 0.20 V fell to 78 mV, and the trim took readings from runs that had not locked
     - serious
     - A run from a preset has EN high from the operating point on, so no clamp acts and the followers start from the preset filter. The trim bench takes each reading at the replica's zero-charge well and fails with a message where the charge does not cross zero.
     - ``preset_drop_mv`` printed by the ripple and long-code runs; trim bench messages
   * - Numbers in comments: the boost timer trips after about 14 ns, not 10; the shifter input device carries 1.28 uA at ss, 0 C, 0.52 V, not 1.5; the replica well's NMOS width sums to about 1276 um, not 1150
     - minor
     - The comments were rewritten with the cells (charge pump, shifter pair, replica)
     - Reading of the cells
   * - nfet_01v8_lvt carries 26 to 64 nA/um at ss, 0 C, 0.52 V, so NCK, CKL and CKLOB stalled and REF came 123 to 141 ns after its edge; the replica never evaluated at ss_cold
     - serious
     - The VDDL interface was rebuilt: each shifter input is driven straight from CKL or MUX, its complement from one inverter with its NMOS at L = 0.5 um in the replica's well, and the shifters' inputs are nfet_01v8_lvt W 8 um L 0.5 um (architecture note, VDDL interface)
     - Rows ``reference_path``, ``feedback_path`` and ``path_difference`` (interface bench, every corner)
   * - The locked delay is CKL's high time, which was 83.9 to 84.1 ns at ss_cold and 97.75 ns at the trim conditions
     - serious
     - CKL is the BCLK pin through an RC (res_high_po of about 5.6 kohm and an 11 x 11 um MIM capacitor), so its high time is the pin's and its falling slope matches MUX's
     - Row ``clock_high_time`` (99.5 to 100.5 ns at every corner and well step)
   * - At VDDL 0.525 V the detector fired DN again as FB rose after the precharge
     - serious
     - The reset is held from the moment both outputs have fired until the launch clear
     - Row ``detector_extra_pulses``
   * - The boost multiplied every large pulse under the square wave, and completions near 144 ns met the kill at 147 ns, so a lost FB gave a boosted UP to the next launch
     - serious
     - The boost acts only while the acquisition flag is set (EN low sets it, the first completion clears it), and the kill counts as a completion for the detector, so a killed cycle gives an UP of about the kill delay, the same as a completion just before the kill
     - Rows ``kill_delay`` (30 to 65 ns) and ``kill_margin`` (at least 5 ns); ripple bench
   * - RUN fell for one cycle at ss_cold with EN high
     - serious
     - Not reproduced in the runs of the rebuilt macro. One trimmed lock at ss_cold counted one fall, and the same deck rerun by hand counted none. ngspice then ran on several threads in the command benches, which makes long runs differ, so every deck now runs on one thread.
     - Rows ``loop_run_falls`` and ``trim_run_falls``
   * - Detector offset of 1.15 ns at ff_hot and 0.64 ns at ss_cold, power-up well of 26.8 mV at ff_hot, a well limit that followed VDDL, and pump amplifiers without a phase-margin bench
     - serious
     - Rebuilt detector and pump, power-up clamps, a bandgap reference for the limit (trip 390.5 mV), and a bench that opens each pump amplifier's loop
     - Rows ``detector_offset``, ``powerup_well``, ``limit_trip_point``, ``limit_reference_start``, ``pump_follower_phase_margin`` and ``pump_regulator_phase_margin``
   * - The loop overshot to 370 mV because the driver lagged C2 by up to 150 mV, locked 69 cycles after EN with a 1 ns offset, and the ripple run at tt read 30.3 mV with a +16.7 mV shift
     - serious
     - The replica has a well of its own on a follower from C2, so the driver is outside the loop, and the loop analysis sets the gain per cycle (doc/loop_analysis.md)
     - Rows ``loop_lock_cycles``, ``lock_from_enable`` and ``well_ripple``
   * - The delay ratio at ff_hot was 0.57 where 1 is needed, with L = 0.15 um discharge devices
     - serious
     - Discharge devices at L = 1 um (ratio 0.856 at 0.05 V and 1.045 at 0 V), three more attempts recorded in the design note on the replica well range, none reaching 1 at 0.05 V, and a trim target that follows the step
     - Row ``well_after_trim`` at ff_hot
   * - lock_delay_mismatch read -7.5 to 8.3% at 3 sigma over 30 samples
     - serious
     - CKL from the pin through an RC, matched complement inverters, the shifter pair drawn as one cell with interdigitated inputs, and a 30-seed run of the whole interface, detector and pump
     - Rows ``lock_delay_mismatch`` and ``well_mismatch`` (30 samples)
   * - The blocks had not been run where the specification's ranges cross (slow and cold with low passives, fast and hot at low supply, fast and hot with high passives)
     - serious
     - Each block's shortest bench was run at the three crossings by hand. At ss, 0 C with low resistors and capacitors CKL's RC falls faster than MUX and the path difference reads 2.17 ns (delay 2.5% short); it is listed, the rest holds.
     - Design note on the crossings; item ``crossing_path_difference`` of the pending list
   * - The core was not drawn, so no row was judged on extracted wiring
     - serious
     - The replica (with its deep n-well, taps and guard rings) and the shifter pair are drawn by Magic scripts, DRC- and LVS-clean, and every macro bench runs them extracted; n-well guard rings of the shifter pair drawn without their tap contacts, which leaves every PMOS body floating, are the planted layout fault
     - Configurations ``replica`` and ``shifter_pair``; fault ``layout_floating_nwell``
   * - CI took 70 minutes and about 560 core-minutes
     - serious
     - One thread per run, KLU without bypass, the tap mux as a select tree from TRIM and its complement, the replica's extraction with its fingers merged, readings at the zero-charge well, presets that survive, and shorter windows; `.ci/run` on a clean clone then took 17.0 minutes and 109.2 core-minutes (164.4 in an earlier run on a loaded machine)
     - The test script's CPU total

Reviews of the architecture revision
------------------------------------

Two reviewers, each given only the specification and the architecture note, tried to break the revision with concrete cases. The note was revised after each.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - At ff_hot the trimmed replica needs a well below 0.05 V
     - serious
     - Four recorded attempts on the chain (design note on the replica well range), none reaching a hot delay ratio of 1 at 0.05 V; the trim's target that follows the step then places the ff die at code 15, which locks at 57.8 mV
     - Row ``well_after_trim``
   * - The limit's window left no room at the cold lock
     - serious
     - Limit on C1 against a bandgap reference at 390 mV; with the step-following trim target the ss die locks at 380.6 mV at ss_cold (code 0), about 10 mV under the trip point (datasheet run R4)
     - Rows ``limit_trip_point`` and ``long_code_well_range``
   * - The kill window and the precharge did not fit at ss_cold (13 ns left)
     - serious
     - Kill delay shortened to 62 to 63 ns at ss_cold on the drawn replica, whose pulse ends 17.7 ns before the next launch; with VDDL at 0.495 V the schematic replica's pulse ended 9.1 ns before it
     - Rows ``kill_delay`` and ``kill_margin``
   * - The loop response put 10 to 15 mV of ripple on C2
     - serious
     - The domain's well is driven from the replica's well through a domain filter (97 kHz), outside the loop
     - Ripple bench
   * - The follower offsets were budgeted twice
     - minor
     - Only the driver's offset separates the domain's well from the replica's, 2.55 mV at 3 sigma
     - Design note on the driver offset; row ``well_mismatch``
   * - A two-inverter clock buffer cannot hold CKL's high time with transitions of 0.5 ns at ss_cold
     - serious
     - CKL is the BCLK pin through an RC
     - Row ``clock_high_time``
   * - The follower's bandwidth and current were not budgeted
     - minor
     - 4.7 uA and a unity-gain frequency of at least 300 kHz
     - Rows ``replica_well_unity_gain`` and ``replica_well_phase_margin``
   * - Supply noise that beats with BCLK passes as a slow wander of the well, and the square wave's phase to BCLK moves the shift
     - minor
     - Two noise phases, the worst reported; the beat case is left to the model's long record
     - Ripple bench
   * - No cold corner has room between the lock and the limit
     - serious
     - As the second row above
     - Row ``long_code_well_range``
   * - The highest cold lock is at ff or tt at 0 C, which is not a signed corner
     - minor
     - Stated in the architecture note; the crossings cover ss at 0 C only
     - Crossing runs (design note on the crossings)
   * - The domain filter's lag lets the domain's well trail the replica's during acquisition
     - minor
     - Filter pole raised to 97 kHz, 1.6 us of lag
     - Trim bench (the domain's well at the end of each lock)
   * - The VDDL square wave couples about 1.9 mV into the domain's well through its 2 pF
     - serious
     - No fix in the driver. The 2 mV stretch row is out of reach without feed-forward of VDDL.
     - Row ``well_ripple_stretch``, pending
   * - A clock stopped high drains the well through the kill path
     - minor
     - Documented in the architecture note (stopped clock)
     - None
   * - The acquisition flag had no power-on reset
     - minor
     - EN must be low while the supplies come up; stated in the architecture note and the README
     - Row ``powerup_well``

Review of the trim target
-------------------------

After the replica was drawn, the trim's fixed 0.20 V target left either the ss die above the limit when cold or the ff die below 0 V when hot. The change to a target that follows the measured step was reviewed before it was built by a reviewer given only the specification and the note of the change (now in the architecture note, section on the trim target).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - The ff die at code 15 still locks at 0.035 V when hot, under the row's 0.05 V, and no higher code exists
     - serious
     - None in the trim. The closed loop locks the domain's well at 57.8 mV there, above the forced-well estimate, so the row is met with a small margin that rests on the loop's own offsets (design note on the replica well range).
     - Row ``well_after_trim`` at ff_hot
   * - Trimmed dies miss at their far ends: tt and ss hot, ff cold
     - serious
     - None; the well's span exceeds the window, out of reach after three attempts (design note on the trimmed dies' far ends)
     - Trim bench's end rows
   * - One sigma of well mismatch (17 mV at the budget's limit) moves the ss die past code 0 and its cold lock past the limit
     - serious
     - None. The measured mismatch is smaller (7.5 mV sigma over 30 samples at tt), but the trimmed ss lock at 0 C sits only about 10 mV, about 1.3 sigma, under the limit's trip, so a slow die with mismatch can rest at the limit at 0 C with its delay long; stated in the architecture note and beside the datasheet's mismatch rows
     - Row ``well_mismatch``
   * - The gain of 10 on the step turns about 1 mV of reading error into a code at ss and at ff
     - serious
     - Kept, with the sensitivity stated; averaging repeated readings and reading codes 4 and 12 both are the procedure's remedies on the tester
     - Trim tests ``target-*`` and ``mid-step``
   * - The ss lock sits 4 mV under the limit's 390 mV
     - minor
     - Stated with the row above
     - Trim bench at ss_cold
   * - Tests on the three corner dies would pass a coefficient twice too large
     - minor
     - A test at a 19 mV step, where a coefficient of 5, 10 or 20 gives three codes, and tests of the target against the step
     - Trim tests ``mid-step`` and ``target-*``
   * - The step check (5 to 60 mV a code) let steps far outside the fitted range through
     - minor
     - The check narrows to 10 to 30 mV a code
     - Trim tests ``bad-far_extrapolation`` and ``bad-steep``
   * - The step is read between codes 4 and 8 or 8 and 12, not at the fitted point
     - minor
     - The rule was fitted to the same pairs that the procedure reads (the readings of the trim bench)
     - Trim bench

Findings while closing the corners
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - With a 1 ns maximum step the detector's held latch flipped inside one 0.41 ns step in the whole macro at ss_cold under the square wave, giving DN pulses of 66 to 96 ns in five of 120 cycles; with 0.1 ns or 0.5 ns there were none, and the settled delay at tt moved from 99.43 to 100.29 ns
     - serious
     - Every closed-loop deck runs with a 0.5 ns maximum step (37% more CPU)
     - Rows ``timestep_replica_well`` and ``timestep_domain_well`` (0.5 ns against 0.25 ns)
   * - A slow REF, FB or KILL edge (20 to 60 ns) at the launch clear set UP or DN for the rest of the cycle, because the clear gate switched below the output gates
     - serious
     - The clear gate's switching levels were raised above the output gates' and its release slowed (design note on the phase detector)
     - Row ``detector_extra_pulses`` with the late-clear cases of the detector bench
   * - The replica-well follower held PWR 24 to 28 mV above C2 near 0 V, so at ff_hot the loop rested with the replica about 5% fast
     - serious
     - Two-stage follower whose NMOS sink works in triode (design note on the follower's low end)
     - Rows ``replica_well_low_offset`` and ``replica_well_high_offset``
   * - The drawn replica ran 19 ns slower than the schematic at code 8 (wiring on the dynamic nodes and stage outputs), and its kill came 20 ns later with a pulse twice as long
     - serious
     - Discharge devices 1.18 times wider, the kill ramp and width sources at 2.8 and 4.3 um
     - Row ``replica_delay_code8`` of the replica's own configuration; rows ``kill_delay`` and ``kill_margin``
   * - The kill pulse ended 10 ns after the next launch at ss_cold with VDDL at 0.495 V
     - serious
     - Shorter kill delay (design note on the kill delay)
     - Row ``kill_margin``
   * - Runs from a preset started with HOLD high for a nanosecond, and the clamps pulled both wells down by about 55 mV
     - serious
     - Preset runs start with EN high at the operating point (design note on preset starts)
     - ``preset_drop_mv`` of the trim, ripple and long-code benches
   * - EN a few us after a 1 us supply ramp: the follower's unsettled first stage let PWR slew up, acquisition ended early, no lock
     - serious
     - STAGE1 tied to the mirror's gate while HOLD is high
     - Row ``lock_from_power_up``

Review of the lock indicator and the model bench
------------------------------------------------

The lock indicator and the model bench were reviewed before they were built by a reviewer given only the specification and the note of the change (now in the architecture note, sections on the lock indicator and the model). The reviewer worked the cases by hand and with a small sampled model of the loop, not with transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - At 4.5% correction a cycle (ff_hot) a LONG threshold near 4 ns and a count of 32 put LOCK only 3 to 4 cycles after the bench's lock, and a threshold 20% high puts it at the lock
     - medium
     - The threshold and the count are sized from the transistor waveforms at each corner (design note on the lock count)
     - Rows on LOCK's rise against the lock count in the loop and trim benches; the logic bench
   * - The transistor reference is a forced-well zero-charge well, not a closed-loop lock, and at ss and ff the corner's conditions are a point of the fitted grid
     - high
     - The grid runs at a code two away from the trim's, so the reference run at the trim's code is not in the fit. The zero-charge well against the trim bench's closed-loop locks on the extracted core: 202.8 against 199.4 mV at tt, 382.1 against 374.3 mV at ss_cold (376.4 mV with the limit in place), 59.8 against 57.8 mV at ff_hot. A closed-loop lock in the model bench would cost about 17 core-minutes a corner, so the zero-charge well stands, and its difference from the closed loop (2 to 8 mV, largest at ss_cold where the limit's knee acts) is stated in the datasheet
     - Row ``model_agreement``; trim bench's ``well_mv``
   * - Interpolating the delay linearly in VDDL overstates it at 0.55 V by 2 to 7%
     - medium
     - None needed: the model interpolates ln(d) in VDDL, not d
     - model/replica.sv
   * - Forced steps below the kill return the kill time, which biases a fit, and a model without the kill locks too fast
     - medium
     - The fit leaves out steps whose replica was killed, and the model's detector takes the kill as the completion
     - Model fit tests (killed step left out)
   * - The follower's and driver's dynamics, the limit and the lock timer's threshold come from no run in the model bench
     - medium
     - The driver's offset comes from the grid runs' operating points. The dynamics move the lock time, not the locked well, and take the figures of the replica_well and well_driver benches; the limit is a sharp gate at its trip. Stated beside the parameters and in the datasheet
     - Model bench's parameter lines
   * - The added runs were not costed
     - medium
     - Measured: the model bench takes about 10 core-minutes a corner (ten forced-well runs of about a minute and the detector run)
     - CI's CPU line for the model bench
   * - With BCLK stopped low, LOCK stays high while the filter holds
     - low
     - None built; the datasheet states that LOCK needs a running clock and that EN low for four cycles relocks
     - Datasheet, lock indicator

Review of a proposed end of acquisition at the first quiet cycle
----------------------------------------------------------------

The transistor locks from 0 V approach from above at every corner and never complete early, so ACQUIRE stays high after a quiet lock. A change that would also end acquisition at the first beat cycle without LONG was reviewed before it was built, by a reviewer given only the specification and the note of the change, who worked the cases by hand and with a behavioural model of the pump and filter, not with transistors. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Under the 50 mV square wave a cycle 45 ns early has FB falling about 55 ns after REF rises, while REF is still high, so the existing flag already ends acquisition within the first half-period of noise; the change would add nothing there
     - high
     - The change is dropped. The boost stays armed only until the first completion ahead of REF's fall, which the square wave brings within its first half-period
     - Logic bench (ACQUIRE cleared by the first FB fall with REF high)
   * - With the boost off, the base current alone still puts about 58 fC a cycle into the filter at +/-45 ns, 7 to 15 mV of ripple in a behavioural model, so ending the boost does not meet the ripple row
     - high
     - None in this change; the ripple row stays in the pending list with its figures
     - Row ``well_ripple``
   * - After a clock stopped high the pump drains the well to 0 V in about 1.2 us, and with acquisition ended the relock runs on the base current, which fades near 0 V
     - medium
     - The datasheet says to drop EN for at least four cycles after a stopped clock, which rearms the boost
     - Datasheet, operation
   * - A flag with no clear but EN low can power up set if EN is tied high
     - low
     - The pin table requires EN low while the supplies come up
     - Powerup bench (EN low for 10 us)
