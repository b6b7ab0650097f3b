# globodybias

globodybias is an adaptive body-bias generator, a SKY130 hard macro designed at transistor level. It holds the delay of a near-threshold logic domain (0.52 to 0.58 V) at half the period of a 5 MHz beat clock, 100 ns, over process, supply and temperature. Each rising edge of the beat clock launches a replica of the domain's slowest path, a chain of precharged NOR stages of nfet_01v8 in an isolated p-well. A delay-locked loop moves that p-well, the forward body bias of the domain's NMOS, until the replica's completion meets the clock's falling edge. A 4-bit replica-length code centres the well against process, and a trim procedure picks it from two readings of the locked well at a test pad.

```
 BCLK ─► RC ─► CKL ─┬─► replica chains (own p-well PWR) ─► tap tree ─► MUX ─┐
                    │        ▲ TRIM, TRIM_N                                  │
                    └───────────────────────────────────────────┐            │
                                               shifter pair (VDDA): REF ◄──┘ FB ◄──┘
 EN, TRIM[3:0] ─► control (VDDA) ─► RUN, HOLD, ACQUIRE         REF ─► kill ramp ─► KILL
 IBIAS ─► bias                                         phase detector (REF, FB, KILL) ─► UP, DN
      well limit (bandgap, 390 mV on C1) ─► charge pump ─► C1 ─ R ─ C2 ─► replica-well follower ─► PWR
                                         PWR ─► domain filter ─► well driver ─► VPW ─► domain well
```

You need the `signoff` command, which this project uses as its sign-off, together with ngspice, Yosys, OpenROAD, Tcl and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While any row stands in `signoff/pending` the verdict is `SIGNOFF OPEN`, and nothing here is signed off yet.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its corner, its source and the run that made it. The main rows, from the datasheet's sign-off run R1 and, for the trim bench, its run R4 (whole macro with the replica and the level-shifter pair drawn and extracted, every other block as its transistor schematic; the model against that core):

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Delay error after trim, extracted core, from CKL's rise (CKL lags the BCLK pin by the clock RC; from the pin the delay is longer by that lag) | at most 4% | 0.74% at tt (code 8), 0.42% at ss_cold (code 0), 0.90% at ff_hot (code 15) | `trim` |
| Locked well after trim | 0.05 to 0.40 V | 197.8 mV at tt, 380.6 mV at ss_cold, 57.2 mV at ff_hot | `trim` |
| Lock from enable, well at 0 V, supplies from 0 V in 1 us and EN four cycles after BCLK starts (stretch: 80) | at most 150 cycles | 62 at tt, 65 at ss_cold, 61 at ff_hot | `trim` |
| LOCK rises after the lock | at most 150 cycles from EN | 99 at tt (loop), 108 at ss_cold, 92 at ff_hot | `loop`, `trim` |
| The same three rows with the trimmed code held at the die's far end, delay from CKL's rise | as above | not met: tt and ss rest at the well's floor when hot, 15.49% and 30.96% short, and ff at the limit when cold, 5.20% long, none locking; tt cold meets them (0.57%, 382.83 mV, 70 cycles) | `trim` |
| Analog supply current, tt | at most 40 uA | 35.9 uA | `loop` |
| Well-driver phase margin, well 0.05 and 0.40 V | at least 55 deg | 61.9 deg (ff_hot, 0.40 V) | `well_driver` |
| Locked well mismatch before trim, sigma of 30 samples | at most 16.67 mV | 7.5 mV | `replica` |
| Delay error at the zero-charge well, from CKL's rise, 3 sigma of 30 samples | within 4% | -0.79 to 1.30% | `replica` |
| Well ripple, 50 mV on VDDL and 20 mV on VDDA (stretch: 2 mV) | at most 4 mV | 4.55 mV at tt, 5.52 mV at ss_cold, 4.66 mV at ff_hot (worse phase, not settled); not met | `ripple` |
| Model against transistors, locked well | at most 15 mV | see the datasheet's model table | `model` |
| Logic bench failures, reset unknowns, routing violations | 0 | 0, 0, 0 | `logic`, `reset`, `flow` |
| Setup and hold slack, slow and fast with a 5% derate | at least 0 | 0.43 ns, 0.197 ns | `flow` |

`signoff/pending` lists each row that is not met, with its reason and best figure. The sign-off prints the two stretch rows without failing on them: the 80-cycle lock is met at every corner, and the 2 mV ripple is out of reach (pending item `ripple_stretch`). The far-end rows are out of reach with one code trimmed at 27 C (design note on the trimmed dies' far ends).

| Drawn cell | Area | DRC, LVS | Configuration |
|---|---|---|---|
| replica (with its deep n-well) | 24,929 um2 | 0 errors, match | `signoff/replica.toml` |
| shifter pair | 386 um2 | 0 errors, match | `signoff/shifter_pair.toml` |

![replica layout](doc/replica.png)
![shifter pair layout](doc/shifter_pair.png)

## Getting started

Build the control logic's transistor netlist, the drawn cells and the replica's merged extraction, and run the whole macro at typical, code 8, from a well at 0 V (about 20 minutes of one core):

```
make loop
```

It prints the delay error, the lock cycles, the locked well, when LOCK rises and the analog supply current. Run every test and the sign-off, as CI does:

```
scripts/test
```

The test script runs the Tcl tests of the trim procedure, the loop measurements and the model's fit, builds everything, runs `signoff run` on each configuration in `signoff/`, and prints the run time of each bench and `signoff/pending`. `make flow` takes the control logic through the stock OpenROAD flow, and `make plots` redraws the datasheet's plots (it installs matplotlib into a virtual environment under `build/plots`).

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `globodybias.spice` |
| `rtl/control.sv` | the control logic, synthesised onto sky130_fd_sc_hd by `make` |
| `benches/` | ngspice testbenches, the shared stimulus and the loop measurement; `replica_delay.sp` characterises the replica by hand and is not in the sign-off |
| `scripts/layout/` | the Magic scripts that draw the replica and the shifter pair |
| `scripts/merge_fingers.py` | merges the parallel fingers of the replica's extraction |
| `model/` | the real-number SystemVerilog model of the loop, and its typical parameters for the logic bench |
| `scripts/trim.tcl` | the trim procedure |
| `scripts/trim_bench.tcl`, `scripts/ripple_bench.tcl`, `scripts/model_bench.tcl` | the command benches that run several loops, and the model's fit and runs |
| `scripts/flow/` | the control logic through the stock OpenROAD flow, with its constraints and timing script |
| `scripts/plots/` | the generator of the datasheet's plots in `doc/plots/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Tcl tests, their inputs in `tests/cases/`, planted faults in `tests/faults/`, the logic's bench and reset test in `tests/logic/` |
| `doc/` | the datasheet, the architecture note, the loop analysis, the design review and the design notes |

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply and the deep n-well, ground |
| VDDL | supply | 0.52 to 0.58 V | logic-domain supply of the replica |
| BCLK | input | VDDL | 5 MHz beat clock, 50% duty |
| EN | input | VDDA | enable; low clears the control and holds the wells at 0 V, and must be low while the supplies come up |
| TRIM[3:0] | input | VDDA | replica length code, static |
| IBIAS | input | about 0.6 V | 1 uA bias current |
| VPW | output | 0 to 0.40 V | well drive to the domain's p-well taps |
| WELL_TEST | output | 0 to 0.40 V | test pad, VPW through a series res_high_po |
| LOCK | output | VDDA | high after 48 quiet beat cycles, low at once on a long detector pulse or while the loop is not running |

## Trim

At 27 C, VDDL 0.55 V and VDDA 1.8 V, hold EN low for at least four beat cycles, set TRIM, raise EN and read WELL_TEST once the loop has locked. Read code 8 first. If it reads below 0.20 V, read code 12, otherwise code 4, and if it is clipped at either end of the readable window read codes 12 and 15 or 0 and 4. Then run

```
tclsh scripts/trim.tcl choose READINGS
```

where READINGS holds one `code volts` line a reading. It prints the code at which the line through the two readings reaches the die's target, rounded and clamped to 0 to 15, and the target. The target is 0.20 V + 10 x (step - 17.2 mV), within 0.17 to 0.25 V, where the step is the readings' rise per code: a slow die, whose well moves least per code, is aimed lower because it needs the most well when cold, and a fast die higher. The procedure fails with a message on a missing or garbled reading, two readings at one code, readings that do not rise 10 to 30 mV a code, a reading within 20 mV of 0 V or of the well limit, and a target more than two codes outside 0 to 15. `tclsh scripts/trim.tcl plan 8 VOLTS` prints the codes to read after code 8.

## Simulation cost

The clean-clone CI run of the commit that added the trim bench's far-end locks, d756ed0 (`.ci/run` with an empty HOME, 8 cores), was green and took 26.7 minutes; the macro's sign-off took 26.1 minutes and 186.5 core-minutes, and the three configurations 187.8 core-minutes, against an aim of 35 minutes and 150 core-minutes. The trim bench, which now runs the corner's lock and one or two far-end locks in parallel, took 22 to 24 minutes at each corner, the loop bench 18, each ripple corner about 7, each long-code run about 5 and the model bench about 5 at each corner. The clean-clone CI run of f7e6920, which added a separate lock from a supply ramp to the trim bench at each corner, was green and took 38.2 minutes and 281.9 core-minutes for the macro (283.3 for all three), with the trim bench at about 33 minutes at each corner; the commit after it, 962dfd0, starts the corner's own lock from the ramp instead, and the clean-clone CI run of f07f76d, which changed only documents after it, was green and took 22.6 minutes and 157.9 core-minutes for the macro (159.3 for all three), still over the aim of 150. The CI run of the datasheet's commit, on another machine of the same kind and before the far-end locks, took 42.5 minutes and 248.3 core-minutes for the macro; the same benches ran faster here, so the two runs do not show what the far-end locks cost.

The lock indicator added seven flip-flops and their logic to the control, which acts at transistor level in every whole-macro run, so the control now has more transistors than the rest of the macro. A 10-cycle run of the whole macro at tt takes 91 s of CPU alone on the machine, 9.1 s a beat cycle against about 8 s before, but under the sign-off's parallel runs each cycle took about 17 s. The loop bench now runs 110 cycles and the trimmed lock 96, 126 and 106 at tt, ss_cold and ff_hot so that LOCK rises inside them, and the model bench adds about ten forced-well runs of the extracted core at each corner. The budget is not met, and the item `sign_off_cost` in `signoff/pending` says so.

Every transient deck runs on one thread with `.option klu` and a 0.5 ns maximum step; with 1 ns the detector's latches flipped inside a step in long runs (design review). To fit CI, the trim takes its readings at the replica's zero-charge well instead of from closed-loop locks, the ripple runs start from presets that survive the start, and the runs of a bench go in parallel. The test script prints each configuration's run time and CPU and their sum.
