# Architecture revision

The first cut locked at tt only. Its review measured three faults that change the architecture: the VDDL interface does not switch at the slow cold corner, the replica kicks the domain's well while the driver's lag makes the loop overshoot, and the pump's boost multiplies every large error under supply noise. This note describes the design that replaces it, as revised after two reviews of its drafts (the findings are in the design review). Everything not named here stays as in the first cut.

## Replica well and domain well

The replica gets a p-well of its own (PWR, inside the macro's deep n-well tied to VDDA). A two-stage follower drives PWR from C2, and the domain's well is driven from PWR, not from C2.

```
 pump ─► C1 ─R─ C2 ─► replica-well follower ─► PWR ─┬─► replica (every NMOS body)
                                                    └─► domain filter (about 100 kHz) ─► well driver ─► VPW ─► domain well
```

| Node | Driven by | Load | Purpose |
|---|---|---|---|
| C2 | loop filter | 2.7 pF | the loop's control voltage |
| PWR | replica-well follower, two-stage Miller amplifier, 5.7 uA | the replica's NMOS bodies and a MIM decoupling capacitor of about 10 pF | body of every NMOS in the replica and its VDDL interface |
| domain filter | res_high_po and cap_mim_m3_1, pole near 100 kHz | the driver's input gate | keeps the replica's kick and the loop's per-cycle steps off the domain |
| VPW | well driver, two-stage Miller OTA, 16 uA | the domain's well (500 ohm, 100 pF, 2 pF to VDDL) | the domain's forward body bias |

The loop closes through the replica-well follower only. Its offset is inside the loop, which sets C2 so that PWR is right, so it costs nothing. The well driver and its 100 pF load are outside the loop, so the driver's lag during acquisition (100 to 150 mV in the first cut) no longer winds C1 ahead of the replica. The domain's well follows PWR through the filter and the driver, about 2 us behind. Lock is judged on the replica's completions, so the domain's well settles about ten cycles after the lock that the rows count, and the locked-well figures are taken later than that.

The domain's well differs from the replica's by the well driver's offset alone. Its input pair is sized for a 3-sigma offset of at most 3 mV, which is about 1.4 ns of domain delay at tt (K = 470 ns/V). That error is not seen by any row, so the datasheet states it.

The follower needs a unity-gain frequency of at least 300 kHz into PWR's load, several times the loop's crossover (36 to 74 kHz), and it must take PWR to within a few millivolts of C2 near 0 V, where the loop rests when a trimmed tt or ss die is hot (well range and the limit, below). A single stage with an NMOS mirror load held PWR 24 to 28 mV above C2 there, so the follower has a second stage whose NMOS sink works in triode at a few millivolts (design note on the follower's low end). Its lag at the crossover is counted in the loop analysis, and its stability into the decoupling capacitor and the well junctions is shown by a bench at both ends of the well range.

The replica's kick (about 0.2 pC a transition in the first cut) lands on PWR's decoupling capacitor. It repeats every cycle, so the loop absorbs its effect on the replica's delay, and the domain filter takes it down about fiftyfold at 5 MHz before the driver.

The kit's pw2dn junction diode between PWR and the deep n-well is left out of every transient, because its series resistance over its area leaves a node of about 3e-13 ohm whose current follows the solver's tolerance. Its zero-bias capacitance is about 0.4 fF/um2 (about 1 pF for the replica's well), a tenth of PWR's load. The follower's stability bench includes it in AC, where it is sound.

## VDDL interface

At ss, 0 C, 0.52 V, nfet_01v8_lvt at L = 0.15 um carries 27 nA/um with no body bias, against 866 nA/um for pfet_01v8_lvt (device probe, Vgs = Vds = VDDL). At L = 0.5 um the same device carries 160 nA/um, and 1057 nA/um with 0.4 V of forward bias. Every VDDL NMOS of the interface (clock buffer, launch inverter, shifter-input inverters) is therefore nfet_01v8_lvt at L = 0.5 um, with its body on PWR. At lock the loop sets PWR so that the replica runs at 100 ns, so these NMOS run at nearly the same strength at every lockable corner.

Each shifter input is driven straight from the node it measures (IN from CKL or MUX), and its complement (INB) from one inverter. The falling edge that the detector uses then passes one PMOS edge in VDDL before the shifter. The shifters' input devices move to nfet_01v8_lvt W 8 um L 0.5 um, for current at the slow corner and for matching. The same input load sits on CKL and MUX.

## Clock duty

The loop locks MUX's fall to CKL's fall through matched paths, so the locked delay d = t(MUX falls) - t(CKL rises) is CKL's high time plus the paths' mismatch. Where the replica's evaluation starts (EV rising) only moves the chain's share of d, which the loop sets.

CKL is the BCLK pin through an RC (a res_high_po of about 5.6 kohm and an 11 x 11 um MIM capacitor), so both of its edges pass the same RC and its high time is the pin's. The RC gives CKL's fall about the slope of MUX's fall at every corner, because the resistor, the capacitor and the tap devices are all slowest at ss, 0 C, so the two shifters see the same edge. A buffer of two inverters with equal load-to-width ratios was tried first and held the high time within 0.5 ns only with edges above 1 ns at ss, 0 C, where the shifters' delays then differed by 1.3 to 2.3 ns (design note on the replica drivers). The launch PMOS on EV has its own inverter from BCLK. The interface bench reports CKL's high time at every well step (limit: within 0.5 ns of 100 ns).

## Tap select

The 16 static select gates of the control took 40% of a whole-macro run's CPU. The tap mux becomes a binary tree of four levels of nfet_01v8 select devices with gates at VDDA, driven by TRIM and its complement from the control logic (four inverters). Each tap keeps its select device above the tap device, so an unselected branch shares no charge with the mux node. The selected path's inner nodes are precharged with MUX through the on select devices.

## Kill window and the detector's characteristic

The kill delay Tk runs from CKL falling to EV falling. The kill also counts as a completion for the detector: a kill pulse sets the DN latch if FB has not. A killed cycle then gives an UP pulse of about Tk, the same as a completion just before the kill, so the detector's characteristic is monotonic and continuous, and saturates at Tk instead of jumping to a full UP until the next launch. A completion that straddles the kill from one noise period to the next no longer toggles the pump charge between 35 and 90 ns of UP.

Tk is made as long as the precharge allows, so that as few completions as possible under the 50 mV square wave reach the saturation. The precharge must bring every stage and MUX back within 10% of VDDL before the next launch at ss, 0 C, 0.495 V with the well at lock, which sets the precharge devices. The replica bench measures the latest completion at the low end of the square wave (VDDL 25 mV under the corner's value, well at lock) and the precharge level at launch, at every corner. The kill_delay row takes the new window, stated beside it.

## Detector reset

Once UP and DN have both fired in a cycle, the reset is held until the next launch clear. A late rising FB after a kill or a precharge therefore cannot set DN again.

## Loop gain

The loop is first order in the replica's well. One cycle corrects a fraction beta = I K / (C1 + C2) of the phase error, with I the pump's base current and K the replica's delay slope against the well (470 ns/V at tt and 160 ns/V at ff_hot in the first cut). The base current stays near 1.4 uA, and C1 is 5 pF with C2 at 2.7 pF, so beta is about 0.075 at tt (412 ns/V in the rebuilt replica). The loop analysis gives the figures at each corner.

The boost (a second current on detector pulses longer than about 14 ns) acts during acquisition only. The control logic holds an acquisition flag that EN low sets and that the first completion before the kill (FB falling) clears. The boost therefore helps the slew from 0 V only while the replica is killed, and the final approach from at most Tk runs on the base current alone. Under the square wave the pump then moves C1 by about 12.6 mV a cycle for a 45 ns error instead of 21.

## Enable, clamps and run

EN low (through the control) holds C1, C2, PWR and VPW at 0 V, clears the synchroniser and sets the acquisition flag (boost enabled), asynchronously. EN must be low while the supplies come up, because the control has no power-on reset of its own. The clamps release when EN rises; RUN, which releases the detector, follows two REF edges later. Between the two the pump is idle, so C1 and C2 hold their charge. While HOLD is high a switch ties the replica-well follower's first-stage output to its mirror's gate, the stage's balanced level, because the clamped inputs alone leave that node creeping up for tens of microseconds after power-up with the sink off. The sink then holds PWR down from the moment the clamp releases, however soon after the supply ramp EN rises. The well driver has no such preset, so an EN within tens of microseconds of power-up lifts the domain's well to about 0.3 V for a few microseconds (datasheet, start-up). A bench that presets the filter starts with EN already high at its operating point, because with EN rising at the start the first nanosecond of HOLD let the strong VPW and PWR clamps pull both wells down by about 55 mV, which the followers restored only within 2 to 3 us.

## Well range and the limit

A trimmed die must lock within 0.05 to 0.40 V at both supply and temperature ends of its process, with the one code picked at 27 C and 0.55 V. From its cold, low-supply end to its hot, high-supply end a die needs about 0.35 to 0.47 V more well for the same delay, more than the 0.34 V between 0.05 V and the limit's trip point, and that span belongs to nfet_01v8 itself and to the domain's paths that the replica stands for. The trim's target places each die's code so that the end at its own sign-off corner holds: the ss die locks under the limit when cold and the ff die above 0.05 V when hot, and the tt die locks at 383 mV when cold, about 8 mV under the trip point. At their other ends the tt and ss dies rest at the well's floor, 15% and 31% fast when hot, and the ff die rests at the limit, 5% slow when cold. Those rows are out of reach with one code and a well of 0 to 0.40 V (design note on the trimmed dies' far ends); the trim bench holds each code at both ends and prints them.

The limit compares C1 with a reference that does not follow VDDL, and blocks UP above it. The comparator gates UP continuously, so C1 stops at the trip point within the pulse and does not overshoot it by a pump step. C1 leads C2 and both wells during a ramp, and at rest the domain's well sits at C1's level plus the follower and driver offsets, so the limit holds the domain's well at or below 0.40 V if the reference plus the comparator's, follower's and driver's offsets (systematic and 3-sigma) stays at or below 0.40 V. To stay clear of the limit on every die, a lock at ss_cold would have to sit below the reference minus the same offsets and the replica's well mismatch. The trimmed ss die's does not: at 0 C it locks at 380.6 mV, about 10 mV under the trip point of 390.6 mV and about 1.3 sigma of the replica's well mismatch (7.5 mV, 30 samples at tt), so a slow die with mismatch can rest at the limit at 0 C with its delay long (datasheet, runs R1 and R4). If the replica's cold lock leaves no room between the two, the long-code range row stays open with its figures. The reference is a current-mode bandgap from the kit's PNP, whose output is a resistor ratio times a diode voltage and a PTAT term, so the resistor corners cancel. It is self-biased, so its start-up is shown by a bench.

## Supply noise and the sampled loop

The replica samples VDDL once a cycle, and delay is convex in VDDL, so a square wave on VDDL both shifts the well's mean (printed beside the ripple as shift_mv) and, because five beat cycles fall in one 1 MHz period, makes that shift depend on the wave's phase to BCLK. The ripple bench therefore runs at least two phases and reports the worst. A supply disturbance whose frequency beats with BCLK passes through the loop as a slow wander of the well, which the specification's synchronous 1 MHz case does not show; the datasheet states it from a long model record.

The VDDL square wave also couples straight into the domain's well through its 2 pF: each edge steps the 100 pF node by about 0.98 mV, which the 500 ohm restores within about 50 ns, so this term alone is about 1.9 mV peak-to-peak with any driver. The 2 mV stretch row is therefore out of reach without feed-forward of VDDL.

## Trim target

The trim first aimed every die at 0.20 V at 27 C and 0.55 V. On the drawn and extracted replica the well that a trimmed die needs spans more than the window between the floor near 0 V and the limit at 390 mV: the ss die (code 1) asked for about 0.402 V at 0 C and 0.52 V, and the ff die (code 13) for about -0.007 V at 70 C and 0.58 V, so one fixed target always left one of the two outside. The step per code tells the dies apart, because the replica's delay moves least with the well on a fast die. The target is therefore 0.20 V + 10 x (step - 17.2 mV), within 0.17 to 0.25 V, and the step check narrows to 10 to 30 mV a code. The ss die then takes code 0 (380.6 mV when cold in the trim bench, datasheet run R4) and the ff die code 15 (57.2 mV when hot, run R4; the forced-well estimate was 35 mV). The margins are small: about 1 mV of error in either reading moves the ss die back to code 1 and the ff die to code 14, and the ss die's margin to the limit is given under the well range and the limit. The change was reviewed before it was built, and the findings are in the design review.

## Trim readings in the benches

The trim reads the pad after the loop has locked. In the trim bench each reading is taken where the loop locks without running it to lock: the replica's well is forced in eight steps of 30 mV about the expected lock, the well where the replica's net pump charge per cycle crosses zero is interpolated, and the driver's operating point carries it to the pad. A closed-loop reading would need about 30 cycles from a preset to cut the preset's error tenfold at the locked loop's gain of about 0.075 a cycle. The lock at the corner with the chosen code runs the whole macro from a well at 0 V.

## Stopped clock

With BCLK stopped low the detector is left cleared after its last cycle and the filter holds. With BCLK stopped high a completion sets DN and no REF edge resets it, so the pump drains the well to 0 V in about 4 us, a safe state. When the clock returns, the loop relocks on its base current; drop EN for at least four cycles to relock with the boost.

## Lock indicator

LOCK rises after 48 consecutive quiet beat cycles and falls at once on a long detector pulse. A lock timer beside the detector, built as the boost timer is, holds a small capacitor charged while UP and DN are both low and discharges it through a current-starved device from NBIAS while either is high. Its inverter raises LONG when a pulse has lasted longer than a few nanoseconds, well above the detector's reset pulse and well below the 30 ns kill window. LONG and RUN low both clear the control's quiet count and LOCK asynchronously. The count advances on REF's rising edge, half a cycle after the detector's pulses, so it never races them. The timer draws current only during pulses. At a loop gain of 0.075 a cycle the error falls from a few nanoseconds to 1 ns in about 18 cycles, so the last long pulse comes some ten to twenty cycles before the lock that the loop bench counts, and the count must outlast every quiet stretch of the acquisition's overshoot. The loop bench at tt and the trimmed lock at every corner print when LOCK rises against the lock count.

The count is 48 cycles and not the 32 first planned. LONG rises 3.2 to 6.1 ns into a pulse over the corners (lock timer bench), at a phase error of 2.3 to 4.0 ns, and from the last long pulse the loop took 11 cycles at tt, 5 at ss_cold and 21 at ff_hot to reach the 1 ns lock (loop bench at tt, trimmed lock at ss_cold and ff_hot, each from a 0 V well). With 32 cycles LOCK would have risen only 11 cycles after the lock at ff_hot, and 3 cycles after it with a trip 20% longer. With 48 cycles LOCK rose 37, 43 and 27 cycles after the lock, and no run overshot, so the acquisition had no quiet stretch before its last long pulse. The loop bench therefore runs 110 cycles, and the trimmed lock 126 at ss_cold and 106 at ff_hot; at tt, where the loop bench shows LOCK, the trimmed lock runs 96 cycles. REF clocks nine flip-flops of the control against one on FB, so FB carries the first two clock inverters of eight more as a dummy load.

## Model

The real-number model in model/ is the loop as a sampled system. Once a cycle the replica's delay follows from its well, code, VDDL and temperature, the detector turns the delay error into a charge on C1 (base current, boost after its timer while acquiring, offset, the limit's gate on UP), R and C2 share it, the replica-well follower carries C2 to the replica's well with its offset and bandwidth, and the domain filter and the driver (bandwidth, slew and offset) carry it to the well model. The control is rtl/control.sv itself, with the lock timer as a pulse-width test.

The model bench runs at each corner and fits the model from transistor runs made in the same bench, on the extracted core. It takes the two trim readings as the trim bench does (the zero-charge well at codes 8 and 4 or 12 at 27 C, 0.55 V and VDDA 1.8 V), which give the transistor trim's code and the delay's slope with the code. It runs the same forced-well steps at code 8 at 0, 27 and 70 C and at both VDDL ends at the corner's VDDA, wells 0 to 0.42 V, which give the delay as a quadratic in the well for each condition, quadratic in temperature and linear in VDDL between them, and the net charge per cycle against the delay error, whose slope is the base current and whose zero is the offset. A detector and pump run with the boost on gives the boost's current and delay. The model then trims with the project's Tcl procedure on its own readings, locks from a 0 V well at the corner, ramps from 0 to 70 C at the corner's supplies, and locks at every code for the spread of lock times.

The transistors' locked well is the zero-charge well at the corner's conditions and the code that the transistor trim found, carried to the domain well by the driver's operating point. That run is not used in the fit. At tt the corner's conditions are the trim's, so the reading at the chosen code serves, and the model's delay there comes from the VDDL ends and not from that reading. A closed-loop transistor lock costs about 17 core-minutes a corner and lands where the net charge is zero, which the trim bench's locks show against their readings.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply and the deep n-well, ground |
| VDDL | supply | 0.52 to 0.58 V | logic-domain supply of the replica |
| BCLK | input | VDDL | 5 MHz beat clock, 50% duty |
| EN | input | VDDA | enable; low holds the wells at 0 V and clears the control |
| TRIM[3:0] | input | VDDA | replica length code, static |
| IBIAS | input | about 0.6 V | 1 uA bias current |
| VPW | output | 0 to 0.40 V | well drive to the domain's p-well taps |
| WELL_TEST | output | 0 to 0.40 V | test pad, VPW through a series res_high_po |
| LOCK | output | VDDA | high after 48 quiet beat cycles, low at once on a long detector pulse or with RUN low |

VPW_REPLICA is gone: the replica's well is internal.

## Budgets that change

| Quantity | Limit | Split |
|---|---|---|
| Supply current | 40 uA | well driver 16, replica-well follower 5.7, pump 6, limit and reference 3.5, bias 2, shifters 2, detector 2, control 2; margin 0.8 |
| Lock delay mismatch, replica (3 sigma) | 4 ns | CKL buffer duty 1.5, shifter pair with their input inverters 2, detector and pump 1.5; root sum of squares 2.9 |
| Well mismatch (3 sigma) | 50 mV | replica chain 40, time offsets through K (2.9 ns at 470 ns/V) 6, well driver offset 3; root sum of squares 41 |
| Well ripple | 4 mV | VDDL through 2 pF into 102 pF, restored through 500 ohm, 1.9; VDDA through the driver and the deep n-well 0.5; loop and replica through the domain filter and driver 0.5; margin 1.1 |
