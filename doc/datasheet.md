# globodybias datasheet

globodybias is an adaptive body-bias generator for a near-threshold logic domain, a SKY130 hard macro designed at transistor level. It holds the domain's delay at half the period of a 5 MHz beat clock, 100 ns, over process, supply (0.52 to 0.58 V on the domain) and temperature (0 to 70 C). Each rising edge of the beat clock launches a replica of the domain's slowest path, a chain of precharged NOR stages of nfet_01v8 in its own isolated p-well. A delay-locked loop moves that p-well, and through a filter and a well driver the domain's p-well, until the replica's completion meets the clock's falling edge. Raising the p-well forward-biases the NMOS, which shortens the delay. A 4-bit replica-length code, chosen once by a trim procedure, centres the well against process.

```
 BCLK ─► RC ─► CKL ─┬─► replica chains (own p-well PWR) ─► tap tree ─► MUX ─┐
                    │        ▲ TRIM, TRIM_N                                  │
                    └───────────────────────────────────────────┐            │
                                               shifter pair (VDDA): REF ◄──┘ FB ◄──┘
 EN, TRIM[3:0] ─► control (VDDA) ─► RUN, HOLD, ACQUIRE, LOCK   REF ─► kill ramp ─► KILL
 IBIAS ─► bias                             phase detector (REF, FB, KILL) ─► UP, DN ─► lock timer ─► LONG
      well limit (bandgap, 390 mV on C1) ─► charge pump ─► C1 ─ R ─ C2 ─► replica-well follower ─► PWR
                                         PWR ─► domain filter ─► well driver ─► VPW ─► domain well
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply and the replica's deep n-well, ground |
| VDDL | supply | 0.52 to 0.58 V | the logic domain's supply, which the replica shares |
| BCLK | input | VDDL | 5 MHz beat clock, 50% duty |
| EN | input | VDDA | enable; low clears the control and holds both wells at 0 V, and must be low while the supplies come up |
| TRIM[3:0] | input | VDDA | replica length code, static |
| IBIAS | input | about 0.6 V | 1 uA bias current from a mirror |
| VPW | output | 0 to 0.40 V | well drive to the domain's p-well taps |
| WELL_TEST | output | 0 to 0.40 V | test pad, VPW through about 20 kohm of res_high_po |
| LOCK | output | VDDA | high after 48 quiet beat cycles, low at once on a long detector pulse or while the loop is not running |

## Operating conditions

| Quantity | Range |
|---|---|
| Analog supply VDDA | 1.62 to 1.98 V |
| Domain supply VDDL | 0.52 to 0.58 V, with up to 50 mV of 1 MHz square wave |
| Temperature | 0 to 70 C |
| Beat clock | 5 MHz, 50% duty, VDDL swing through about 1 kohm |
| Bias current | 1 uA into IBIAS |
| Domain well load | 100 pF through 500 ohm, with 2 pF to VDDL |

The figures below hold at the three sign-off corners: typical (tt, 27 C, VDDA 1.8 V, VDDL 0.55 V), slow and cold (ss, 0 C, 1.62 V, 0.52 V, high resistors and capacitors) and fast and hot (ff, 70 C, 1.98 V, 0.58 V, low resistors and capacitors).

## Operation

With EN low the control holds RUN low, the detector cleared and both wells at 0 V, with or without a clock. Two REF edges after EN rises, RUN rises and the detector starts. Until the first completion that comes while REF is still high (an early replica), the control holds ACQUIRE high, and the pump adds a boost current to the part of any detector pulse beyond about 11 to 15 ns, so the well slews from 0 V quickly. After that the loop settles on the base current, correcting 4.5 to 9.3% of an error a cycle depending on the corner (loop analysis). The domain's well follows the replica's well through a 97 kHz filter and the driver, about 2 us behind.

LOCK rises after 48 consecutive beat cycles in which neither detector pulse lasted longer than the lock timer's trip (3.2 to 6.1 ns over the corners, lock timer bench), and falls as soon as a longer pulse reaches the timer's trip. It counts on REF's rising edge, so it needs a running clock: with BCLK stopped low the count freezes and LOCK holds its level while the filter holds. With BCLK stopped high a completion sets DN and the pump drains the well to 0 V in about 4 us, and LOCK falls at once. Drop EN for at least four cycles to relock with the boost.

The well limit blocks UP while C1 is above its bandgap reference (390 mV), so a wrong code or a fault cannot forward-bias the domain much beyond 0.40 V.

## Start-up

Hold EN low while VDDA, VDDL and the bias current come up, start BCLK, and raise EN after at least four beat cycles of the running clock. While HOLD is high the replica-well follower's first stage is held at its balanced level, so its sink already holds the replica's well down when EN rises, however soon after the ramp. With the supplies ramping from 0 V in 1 us, BCLK starting 2.2 us after them and EN four cycles later, the trimmed die locks in 62 cycles at tt, 65 at ss_cold and 61 at ff_hot, and the replica's well rises by at most 18 mV in the first microsecond after EN (run R4). In hand runs at each corner with BCLK starting as the ramp ends and EN 0.8 us after it, ACQUIRE stayed high through the start, the replica's well rose by at most 46 mV at tt, 104 mV at ss_cold and 22 mV at ff_hot in the first microsecond after EN, and C1 climbed toward the lock.

The well driver has no such preset, and its first stage settles over more than 40 us after the ramp. If EN rises before then, the driver's output source lifts the domain's well for a few microseconds before the driver follows the replica's well again. In run R4 the domain's well reached 327 mV at tt, 366 mV at ss_cold and 283 mV at ff_hot within 5 us of EN. In hand runs of the same start with EN later it reached 256 mV at tt and 292 mV at ss_cold with EN 20 us after the ramp, and 266 mV at ss_cold with EN 40 us after it. It stays below 0.40 V, and the loop, which closes through the replica's well, does not see it. An EN that rises long after power-up, once both followers have settled, leaves the domain's well at 0 V until the replica's well moves.

## Trim procedure

At 27 C, VDDL 0.55 V and VDDA 1.8 V, hold EN low for at least four beat cycles, set TRIM, raise EN and read WELL_TEST once the loop has locked (LOCK high). Read code 8 first. If it reads below 0.20 V read code 12, otherwise code 4, and if a reading is clipped at either end of the readable window read codes 12 and 15 or 0 and 4; `tclsh scripts/trim.tcl plan 8 VOLTS` prints the codes to read. Then `tclsh scripts/trim.tcl choose READINGS`, with one `code volts` line a reading, prints the code at which the line through the readings reaches the die's target, rounded and clamped to 0 to 15. The target is 0.20 V + 10 x (step - 17.2 mV), within 0.17 to 0.25 V, where the step is the readings' rise per code, so a slow die, which needs the most well when cold, is aimed lower. The procedure fails with a message on a missing or garbled reading, two readings at one code, readings that do not rise 10 to 30 mV a code, a reading within 20 mV of 0 V or of the limit, and an unrounded code more than two codes outside 0 to 15.

## Electrical characteristics

Every figure below comes from one sign-off run, `signoff run signoff/globodybias.toml` on commit c1a3a55 of 2026-12-21 (run R1), except where a row names run R2, `signoff sim signoff/globodybias.toml model --corner ss_cold` after the model bench's count over codes was corrected, or run R4, `signoff sim signoff/globodybias.toml trim --corner C` at each corner after the replica-well follower's first stage gained its preset for HOLD and the trim bench's lock at the corner began from a supply ramp. The replica's delay, and every delay error in this datasheet, runs from CKL's rise to MUX's fall. CKL is the BCLK pin through the clock RC and lags the pin, where the replica is launched, so from the pin's rise the delay is longer by that lag. "Extracted core" means the whole macro with the replica and the level-shifter pair drawn and extracted (capacitance only) and every other block as its transistor schematic; "schematic" is a block's own bench on schematics; "model" is the real-number model fitted at the corner.

| Characteristic | Condition | Limit | tt | ss_cold | ff_hot | Source | Run, bench |
|---|---|---|---|---|---|---|---|
| Trim code | trim at 27 C, 0.55 V, VDDA 1.8 V | | 8 | 0 | 15 | extracted core | R4, trim |
| Delay error after trim | from CKL's rise, which lags the BCLK pin by the clock RC; trimmed code, lock from a 0 V well, supplies from 0 V in 1 us, EN four cycles after BCLK starts | at most 4% | 0.74% | 0.42% | 0.90% | extracted core | R4, trim |
| Locked well after trim | as above | 0.05 to 0.40 V | 197.8 mV | 380.6 mV | 57.2 mV | extracted core | R4, trim |
| Lock from enable | as above | at most 150 cycles (stretch 80) | 62 | 65 | 61 | extracted core | R4, trim |
| LOCK rises | as above, cycles from EN | after the lock | 99 at code 8 | 108 | 92 | extracted core | R1, loop (tt); R4, trim |
| Delay error after trim, hot end | from CKL's rise; trimmed code held at 70 C, VDDA 1.98 V, VDDL 0.58 V | at most 4% | 15.49% short | 30.96% short | the corner | extracted core | R4, trim; not met |
| Locked well after trim, hot end | as above | 0.05 to 0.40 V | 6.90 mV | 7.62 mV | the corner | extracted core | R4, trim; not met |
| Lock from enable, hot end | as above | at most 150 cycles | no lock in 96 | no lock in 96 | the corner | extracted core | R4, trim; not met |
| Delay error after trim, cold end | from CKL's rise; trimmed code held at 0 C, VDDA 1.62 V, VDDL 0.52 V | at most 4% | 0.57% | the corner | 5.20% long | extracted core | R4, trim; not met at ff |
| Locked well after trim, cold end | as above | 0.05 to 0.40 V | 382.83 mV | the corner | 388.79 mV, at the limit | extracted core | R4, trim |
| Lock from enable, cold end | as above | at most 150 cycles | 70 | the corner | no lock in 116 | extracted core | R4, trim; not met at ff |
| Untrimmed lock | delay from CKL's rise; code 8, from a 0 V well | at most 4%, 150 cycles | 0.57%, 62 cycles, LOCK at 99 | | | extracted core | R1, loop |
| Analog supply current | locked | at most 40 uA | 35.9 uA | 33.5 uA | 38.8 uA | extracted core | R1, loop (tt); R4, trim |
| Well ripple | 50 mV on VDDL, 20 mV on VDDA, 1 MHz, 5 ns edges | at most 4 mV (stretch 2 mV) | 4.55 mV | 5.52 mV | 4.66 mV | extracted core | R1, ripple; not met |
| Well shift under that noise | mean of the well | | -32.1 mV | -36.0 mV | +13.0 mV | extracted core | R1, ripple |
| Well mismatch before trim | sigma of 30 samples | at most 16.67 mV | 7.50 mV | | | extracted replica | R1, replica |
| Delay error at the zero-charge well | from CKL's rise; 3 sigma of 30 samples | within 4% | -0.79 to 1.30% | | | extracted replica | R1, replica |
| Detector and pump offset | well 0.05 and 0.40 V | at most 0.5 ns | 0.11 ns | 0.48 ns | 0.04 ns | schematic | R1, detector |
| CKL high time | every forced well step | 99.5 to 100.5 ns | 100.02 ns | 100.03 ns | 100.03 ns | extracted core | R1, interface |
| Path difference | zero-charge well | within 0.5 ns | 0.22 ns | 0.498 ns | -0.31 ns | extracted core | R1, interface |
| Kill delay, and margin to the next launch | every forced well step | 30 to 65 ns, at least 5 ns | 40.0 to 40.5, 42.1 ns | 62.0 to 62.8, 17.7 ns | 33.7 to 34.0, 48.3 ns | extracted core | R1, interface |
| Reference and feedback paths | every forced well step | at most 30 ns | 7.3, 7.7 ns | 24.9, 25.3 ns | 2.7, 2.5 ns | extracted core | R1, interface |
| Well-driver phase margin | well 0.05 and 0.40 V | at least 55 deg | 64.1 deg | 66.2 deg | 61.9 deg | schematic | R1, well_driver |
| Well-driver unity gain | well 0.05 and 0.40 V | at most 200 kHz | 156 kHz | 145 kHz | 160 kHz | schematic | R1, well_driver |
| Replica-well follower phase margin, unity gain | well 0.05 and 0.40 V | at least 55 deg, 300 kHz | 74.3 deg, 567 kHz | 77.2 deg, 540 kHz | 70.0 deg, 584 kHz | schematic | R1, replica_well |
| Well-limit trip point on C1 | | 385 to 395 mV | 390.6 mV | 390.6 mV | 391.6 mV | schematic | R1, well_limit |
| Well-limit reference start | VDDA from 0 V in 1 us | at most 15 us | 7.0 us | 9.4 us | 7.0 us | schematic | R1, well_limit |
| Well at power-up | EN low, no clock, 10 us | at most 20 mV | 4.9 mV | 6.0 mV | 3.7 mV | extracted core | R1, powerup |
| Highest well with code 15 | from 0.30 V, boost on, VDDL 0.52 and 0.58 V | at most 400 mV | | 357 mV | | extracted core | R1, long_code |
| Lock timer trip | into a DN and an UP pulse | 2.8 to 8 ns | 3.7, 4.5 ns | 5.3, 6.1 ns | 3.2, 4.0 ns | schematic | R1, lock_timer |
| Detector reset pulse | no skew | at most 2.5 ns | 1.20 ns | 2.08 ns | 0.87 ns | schematic | R1, lock_timer |

The mismatch rows are at tt. At ss_cold the trimmed lock at 0 C (380.6 mV, run R4) sits about 10 mV under the limit's trip point (390.6 mV, run R1), about 1.3 sigma of the well mismatch above, so a slow die with mismatch can rest at the limit at 0 C with its delay long.

## Real-number model

model/ holds a real-number SystemVerilog model of the whole loop, sampled once a beat cycle. The replica's delay is ln(d) = a0 + a1 w + a2 w^2 in its well w, with the coefficients interpolated quadratically in temperature (0, 27, 70 C) and linearly in VDDL (0.52, 0.58 V), and a slope in ln(d) for each code. The detector and pump turn the cycle's timing error into charge on C1: the base UP and DN currents about their offset, the boost after its delay while ACQUIRE is high, the kill as the latest completion, the pump's fall-off with C1 near ground, the limit's gate on UP, and the lock timer's trips for LONG. C1, R and C2 share the charge exactly between events, and the replica-well follower, the domain filter and the driver (bandwidth, slew and offset) carry it to the domain's well. The control is rtl/control.sv itself.

The model bench (`scripts/model_bench.tcl`) fits the model at each corner from transistor runs made in the same bench on the extracted core: the trim's two readings at 27 C, 0.55 V, VDDA 1.8 V, which give the transistor trim's code and the delay's slope with the code; forced-well steps at a code two away from the trim's at 0, 27 and 70 C and at both VDDL ends at the corner's VDDA, which give the delay, the interface's offset, the pump's currents and offset and the driver's offset; and a detector run for the reset pulse, the boost, the lock timer and the pump's low end. The model then trims with the project's Tcl procedure on its own readings, locks from a 0 V well at the corner with the transistor trim's code, ramps from 0 to 70 C at the corner's supplies at its own code, and locks from 0 V at every code.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Model's locked well against the transistors', at the transistor trim's code | at most 15 mV | 0.18 mV (202.63 against 202.80 mV) | 0.10 mV (382.10 against 382.20 mV) | 1.11 mV (60.88 against 59.77 mV) | R1, model |
| Model's locked delay error at that code | at most 4% | 0.22% | 1.03% | 0.07% | R1, model |
| Model's trim code (the transistor trim's) | | 8 (8) | 1 (0) | 15 (15) | R1, model |
| Model's lock from a 0 V well at that code | | 45 cycles | 56 cycles | 59 cycles | R1, model |
| Model's slowest lock over the codes that lock in range | at most 150 cycles | 73 | 57 | 59 | R1, model; ss_cold R2 |

Along the model's 0 to 70 C ramp the locked well falls by about 2.8 mV a degree at tt, 3.1 at ss_cold and 2.1 at ff_hot, and the locked delay stays within 99.3 to 100.7 ns at tt and 99.9 to 100.3 ns at ff_hot. At ss_cold with the model's code 1 the well sits at the limit (390.7 mV) at 0 C with the delay 2.9% long, and the delay then runs 98.8 to 99.1 ns from 10 to 70 C.

The transistors' figure is the zero-charge well at the corner's conditions and the transistor trim's code, carried to the domain's well by the driver's operating point, a run that is not used in the fit. The trim bench's closed-loop locks on the extracted core land 1.9 to 3.0 mV below these zero-charge wells in run R1 (199.8 against 202.8 mV at tt, 380.3 against 382.2 mV at ss_cold, 57.7 against 59.8 mV at ff_hot). Neither the reference nor the model has the limit's soft knee, which already trims UP from about 35 mV below the trip point in a hand run of the forced-well deck at ss_cold with the limit in place (design review, lock indicator and model), since the model takes the limit as a sharp gate.

The model's limits, as measured against the transistors:
- Its lock from 0 V takes 45 cycles at tt against 62 in the trim bench (run R4), 56 against 65 at ss_cold and 59 against 61 at ff_hot. It leaves out the replica-well follower's slow start with C2 within about 20 mV of ground, where the transistor follower lags C2 by up to 25 mV in a hand run of the acquisition at tt.
- Its trim reads its code-8 and code-4 wells 4 and 7 mV low at ss_cold, so it picks code 1 where the transistor trim picks code 0. The readings come from the grid at the corner's VDDA of 1.62 V, not at the trim's 1.8 V.
- The follower's and driver's bandwidths and slew, C1, R and C2 are design values (replica_well and well_driver benches, loop filter cell), not fitted at the corner; they move the lock's timing, not the locked well.

## Control logic

rtl/control.sv is synthesised onto sky130_fd_sc_hd cells on VDDA and acts at transistor level in every whole-macro run. Its self-checking bench (`tests/logic/logic_bench.sv`) runs it inside the model with the typical parameters (`model/parameters_tt.svh`, written by the model bench) through enable, acquisition, lock, a code step, a VDDL step and EN dropped and raised again. The reset test in Icarus (`tests/logic/control_reset.sv`) fails on any unknown output after reset. `scripts/flow/run.sh` takes the logic through the kit's stock OpenROAD flow to routing with slow and fast corners and a 5% derate.

| Figure | Limit | Value | Run, bench |
|---|---|---|---|
| Failed checks of the logic bench | 0 | 0 | R1, logic |
| Unknown outputs after reset | 0 | 0 | R1, reset |
| Routing violations | 0 | 0 | R1, flow |
| Setup slack, worst of slow and fast with a 5% derate | at least 0 | 0.43 ns | R1, flow |
| Hold slack, worst of slow and fast with a 5% derate | at least 0 | 0.197 ns | R1, flow |

The setup figure is set by a 2 ns bound that the constraints put on REF's level sampled at FB's fall (the end of acquisition), not by the 200 ns beat period.

## Plots

Each plot is written by `scripts/plots/make_plots.py` (`make plots`) from the run named under it.

![lock transient at tt](plots/lock_tt.png)

The lock transient of the whole macro at tt, code 8, from a well at 0 V, on the extracted replica and shifter pair: the replica's delay each beat cycle and the domain's well averaged over each cycle. Until the well reaches about 0.12 V the replica is killed before it completes. The generator runs one closed-loop deck as the loop bench builds it.

![locked well against code](plots/well_vs_code.png)

The locked well against code at 27 C, 0.55 V at tt, from the model's lock at every code, with the transistor trim's readings (zero-charge wells on the extracted core) as points; the model bench at tt.

![model ramp](plots/ramp.png)

The locked well and delay along the model's 0 to 70 C ramp at each corner's supplies, at the code that the model's own trim picks (8 at tt, 1 at ss_cold, 15 at ff_hot); the model bench at each corner. At ss_cold, code 1 holds the well at the limit at 0 C, where the delay runs 2.9% long; the transistor trim's code 0 locks at 380 mV at 0 C.

![ripple at tt](plots/ripple_tt.png)

The domain's well at tt under the 1 MHz square waves, 50 mV on VDDL and 20 mV on VDDA with 5 ns edges, on the first of the ripple bench's two noise phases, after the loop has run into them from a preset near its lock. The well steps at each VDDL edge through the 2 pF to VDDL and still drifts across the window.

![driver loop gain](plots/driver_loop.png)

The well driver's loop gain and phase into the well model at tt, with the well at 0.05 and 0.40 V, from the well_driver bench's deck.

![replica layout](replica.png)

The drawn replica with its deep n-well, from its Magic script.

## Rows not met

The well ripple row is not met: 4.55 mV at tt, 5.52 mV at ss_cold and 4.66 mV at ff_hot on the worse of the ripple bench's two noise phases, against 4 mV (run R1). On that phase the loop moves the well's mean by -32 to -36 mV (+13 mV at ff_hot) under the square wave and the mean still drifts by about 2 mV across the 2.4 us window, so the figure is not yet settled (design note on the ripple bench's settling). The row stays in `signoff/pending` with its figures; it is not declared out of reach.

A trimmed die fails the rows for the delay error, the locked well and the lock from enable at its far supply and temperature end. At 70 C, VDDA 1.98 V and VDDL 0.58 V the tt die (code 8) and the ss die (code 0) rest with the well at its floor and the delay 15.5% and 31.0% short, and at 0 C, VDDA 1.62 V and VDDL 0.52 V the ff die (code 15) rests with the well held by the limit at 389 mV and the delay 5.2% long; none of them locks (run R4). From its cold, low-supply end to its hot, high-supply end a die needs more change of well than the window between 0.05 V and the limit holds, so these rows are out of reach with one code trimmed at 27 C and a well of 0 to 0.40 V (design note on the trimmed dies' far ends). The tt die meets every row at its cold end, locking at 383 mV, about 8 mV under the limit's trip point. The mixed ends, 0 C with the high supplies and 70 C with the low ones, are not run.

The 2 mV ripple stretch row is out of reach: the 50 mV square wave on VDDL couples about 1.9 mV peak-to-peak into the domain's well through its 2 pF to VDDL against 100 pF, which no well driver removes without a feed-forward of VDDL (architecture note, supply noise).

At the crossing of ss, 0 C, 1.62 V, 0.52 V with low resistors and capacitors (run by hand on the schematic replica, design note on the crossings) CKL falls faster than MUX, the path difference at the zero-charge well reaches 2.17 ns against 0.5 ns, and the locked delay is 2.5% short.

Under the specification's supply square wave the replica's delay moves by about +/-45 ns from one beat cycle to the next, far beyond the lock timer's trip, so LOCK stays low while such noise lasts. A supply disturbance whose frequency beats with BCLK passes through the loop as a slow wander of the well, which the synchronous 1 MHz case of the ripple row does not show; no long model record of it has been run.

No figure here is a noise estimate: the datasheet gives no noise figure, and ngspice runs no periodic noise analysis.
