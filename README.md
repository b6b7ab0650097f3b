# globodybias

globodybias is an adaptive body-bias generator, a SKY130 hard macro designed at transistor level. It holds the delay of a near-threshold logic domain (0.52 to 0.58 V) at half the period of a 5 MHz beat clock, 100 ns, over process, supply and temperature. Each rising edge of the beat clock launches a replica of the domain's slowest path, a chain of precharged NOR stages of nfet_01v8 in an isolated p-well. A delay-locked loop moves that p-well, the forward body bias of the domain's NMOS, until the replica's completion meets the clock's falling edge. A 4-bit replica-length code centres the well against process, and a trim procedure picks it from two readings of the locked well at a test pad.

```
 BCLK ─► clock buffer ─► CKL ─┬─► replica chain ─► tap mux ─► MUX ─► driver ─► shifter ─► FB ──┐
                              │      ▲ VPW_REPLICA      ▲ SEL[15:0]                              │
                              └────────────────────────────────► driver ─► shifter ─► REF ─────┤
                                                                              │                 │
 EN, TRIM[3:0] ─► control (VDDA) ─► RUN, SEL          REF ─► kill delay ─► precharge           │
 IBIAS ─► bias                                        phase detector (UP, DN) ◄────────────────┘
                        well limit ─► charge pump ─► C1 ─► R ─► C2 ─► well driver ─► VPW
```

You need the `signoff` command, which this project uses as its sign-off, together with ngspice, Yosys, OpenROAD, Tcl and the sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While any row stands in `signoff/pending` the verdict is `SIGNOFF OPEN`, and nothing here is signed off yet.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff sim signoff/globodybias.toml BENCH` on the cells of the commit that adds this table, at tt unless a corner is named. The loop figures come from the deck that `signoff sim` wrote for the loop bench, run to the end by ngspice by hand after the command's own time-out on a loaded machine, and the rows marked CI run from the `signoff run` in `.ci/run` on a clean clone of this project. The whole configuration over every corner runs in CI, and `signoff/pending` lists each row that is not met there, with its reason and best figure.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Delay error, code 8, from a 0 V well | at most 4% | 1.99% (settled delay 102.0 ns) | `loop`, by hand |
| Lock from enable, code 8 | at most 150 cycles | not locked within 1 ns after 100 cycles | `loop`, by hand |
| Well at the end of the run, code 8 | | 212.9 mV | `loop`, by hand |
| Analog supply current | at most 40 uA | 28.3 uA | `loop`, by hand |
| Driver phase margin, well 0.05 and 0.40 V | at least 55 deg | 70.4 deg | `well_driver` |
| Driver unity-gain frequency | at most 200 kHz | 154.5 kHz | `well_driver` |
| Detector and pump offset, well 0.05 and 0.40 V | at most 0.5 ns | 0.39 ns (1.15 ns at ff_hot) | `detector` |
| Kill delay, well forced 0.05 to 0.40 V | 30 to 55 ns | 40.5 to 43.3 ns (58.0 to 70.7 ns at ss_cold) | `replica` |
| Well with EN low and no clock after power-up | at most 20 mV | 16.8 mV (26.8 mV at ff_hot) | `powerup` |
| Delay error after trim | at most 4% | 0.31% with code 7 (34.1% at ff_hot, no code at ss_cold) | `trim`, CI run |
| Well ripple, 50 mV on VDDL and 20 mV on VDDA | at most 4 mV | 147.6 mV, code 8 | `ripple`, CI run |
| Locked well mismatch before trim, sigma of 30 samples | at most 16.67 mV | 12.6 mV | `replica`, CI run |

## Getting started

Build the control logic's transistor netlist and run the whole macro at typical, code 8, from a well at 0 V (about 27 minutes of one core):

```
make
signoff sim signoff/globodybias.toml loop --corner tt
```

It prints the delay error, the lock cycles, the locked well and the analog supply current. Run every test and the sign-off, as CI does:

```
scripts/test
```

The test script runs the Tcl tests of the trim procedure and of the loop measurements, builds everything, runs `signoff run` on each configuration in `signoff/`, and prints the run time of each bench and `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `globodybias.spice` |
| `rtl/control.sv` | the control logic, synthesised onto sky130_fd_sc_hd by `make` |
| `benches/` | ngspice testbenches, the shared stimulus and the loop measurement; `replica_delay.sp` characterises the replica by hand and is not in the sign-off |
| `scripts/trim.tcl` | the trim procedure |
| `scripts/trim_bench.tcl`, `scripts/ripple_bench.tcl` | the command benches that run several loops |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Tcl tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review and the design notes |

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply and the deep n-well, ground |
| VDDL | supply | 0.52 to 0.58 V | logic-domain supply of the replica |
| BCLK | input | VDDL | 5 MHz beat clock, 50% duty |
| EN | input | VDDA | enable; low clears the control and holds the well at 0 V |
| TRIM[3:0] | input | VDDA | replica length code, static |
| IBIAS | input | about 0.6 V | 1 uA bias current |
| VPW | output | 0 to 0.48 V | well drive to the domain's p-well taps |
| VPW_REPLICA | input | 0 to 0.48 V | the replica's p-well, tied to the domain's p-well |
| WELL_TEST | output | 0 to 0.48 V | test pad, VPW_REPLICA through about 20 kohm of poly |

## Trim

At 27 C, VDDL 0.55 V and VDDA 1.8 V, hold EN low for at least four beat cycles, set TRIM, raise EN and read WELL_TEST once the loop has locked. Read code 8 first. If it reads below 0.20 V, read code 12, otherwise code 4, and if it is clipped at either end of the readable window read codes 12 and 15 or 0 and 4. Then run

```
tclsh scripts/trim.tcl choose READINGS
```

where READINGS holds one `code volts` line a reading. It prints the code at which the line through the two readings reaches 0.20 V, rounded and clamped to 0 to 15. It fails with a message on a missing or garbled reading, two readings at one code, readings that do not rise 5 to 60 mV a code, a reading within 20 mV of 0 V or of the well limit, and a target more than two codes outside 0 to 15. `tclsh scripts/trim.tcl plan 8 VOLTS` prints the codes to read after code 8.

## Simulation cost

The whole macro costs about 14 s of CPU for each 200 ns beat cycle at tt with the tolerances in `signoff/globodybias.toml`, against 5 s in the plan (30 cycles in 412 s, and the 104-cycle loop bench in 26.7 minutes, both on one core by hand). To fit CI, the loop bench runs 104 cycles, and the trim and ripple benches start their readings from a well preset near the expected lock and run their loops in parallel. The test script prints each bench's run time.
