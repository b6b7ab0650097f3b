# Trimmed dies at their far supply and temperature ends

The rows for the delay error, the locked well and the lock from enable after trim hold at both supply and temperature ends of every corner. The trim picks one code at 27 C, VDDL 0.55 V and VDDA 1.8 V, and the sign-off corners pair the ss process with the cold, low-supply end and ff with the hot, high-supply end, so no bench held a trimmed code at a die's other end. The trim bench now holds each corner's code at the hot end (70 C, VDDA 1.98 V, VDDL 0.58 V) and the cold end (0 C, 1.62 V, 0.52 V) that the corner is not at, and locks the whole macro there from a well at 0 V.

## What the trim bench shows

Whole macro, replica and shifter pair extracted, from a well at 0 V, each die at the code that its trim picked (`signoff sim signoff/globodybias.toml trim --corner C` at tt, ss_cold and ff_hot, on the tree of this change):

| Die, code | End | Settled delay | Delay error | Domain well | Lock |
|---|---|---|---|---|---|
| tt, 8 | hot | 84.51 ns | 15.49% short | 6.30 mV, at the floor | none in 96 cycles |
| tt, 8 | cold | 100.57 ns | 0.57% | 382.84 mV | 70 cycles |
| ss, 0 | hot | 69.05 ns | 30.95% short | 6.82 mV, at the floor | none in 96 cycles |
| ff, 15 | cold | 105.23 ns | 5.23% long | 388.74 mV, held by the limit | none in 116 cycles |

The end runs are new, so the ff die's cold end was run again by hand from a copy of the trim bench's deck at half the maximum step (0.25 ns): it settled at 105.25 ns with the well at 388.64 mV, against 105.23 ns and 388.74 mV at 0.5 ns. The tt die's cold lock sits about 8 mV under the limit's trip point (390.6 to 391.6 mV at the sign-off corners, well-limit bench).

## Cause

From its cold, low-supply end to its hot, high-supply end a die needs more change of well for the same delay than the window between the well's floor and the limit holds (0.05 to 0.39 V, 0.34 V). One code only sets where that span sits, so at most one end of each die can be met, and the trim's target already places the ss die's cold end under the limit and the ff die's hot end above 0.05 V (architecture note, trim target).

The span is the device's own. One nfet_01v8 with gate and drain at VDDL, held at the current that it carries at 27 C, 0.55 V with the well at 0.20 V (scaled with VDDL), needs 0.373 V more well at the cold end than at the hot end for W 4 um, L 1 um at tt (0.380 V at ss, 0.366 V at ff). Over L from 0.15 to 8 um and W from 0.42 to 7 um the span stays within 0.34 to 0.46 V; the longest channels come lowest, at 0.343 to 0.366 V, still above the window. The schematic replica, trimmed on its own well by the project's trim procedure at 1 MHz with the well forced, spans 0.415 V at tt (code 11: 0.398 V cold, -0.017 V hot), 0.472 V at ss (code 2) and 0.345 V at ff (code 15), and the drawn wiring widens it further (design note on the replica well range). These probes ran in a folder outside the project and were not kept.

The domain's own paths are plain nfet_01v8 logic, as the replica is now, so a replica that narrowed its span would stop tracking the domain: the rows would read met on the replica while the domain's delay still missed.

## Attempts

Each attempt changed the replica's stage on the schematic replica, in a folder of its own outside the project (not kept), and ran the same probe: trim at 27 C, 0.55 V, then the well for 100 ns at both ends with the code held, 1 MHz beat, well forced.

1. Longer discharge channel. L 2 um, width 1.2 times: span 0.430 V at tt (code 8, 0.384 V cold, -0.046 V hot), 0.466 V at ss and 0.353 V at ff. L 4 um, width 2.6 times, launch PMOS 128/16: 0.378 V at ff, and the trim failed its step check at tt and ss (30.5 and 42.4 mV a code against at most 30), because the delay moves less with the well (delay at 0 V over delay at 0.40 V 3.84 against 5.27). No fit at any process.
2. A pfet_01v8 keeper on each dynamic node, gate on the stage's output, L 0.15 um, W half the discharge width, whose current rises less with temperature than the discharge's. tt fits on the schematic (code 10, 0.388 V cold, 0.056 V hot, span 0.332 V, margins of 2 and 6 mV before any wiring), but ss does not (code 2, 0.379 and -0.039 V, span 0.418 V) because the keeper follows the PMOS corner (236, 569 and 1406 nA/um at ss, tt and ff at 70 C), and ff drops to 0.241 V. It costs 4.1% of delay at code 8 at tt. Other keeper widths gave spans of 0.332 to 0.361 V at tt, and L 0.25 um 0.393 V. At the keeper replica's 100 ns wells the unchanged replica, which stands for the domain, runs 71.4, 80.7 and 67.4 ns at the hot end (tt, ss, ff). Rejected.
3. A keeper whose current tracks the NMOS: an nfet_01v8 W 2 um, L 1 um in the substrate with its gate at VDDL, mirrored through a pfet_01v8_lvt diode into a pfet_01v8_lvt keeper on each stage (W 1.1 times the discharge, L 1 um). Spans 0.266 V at tt (code 5) and 0.324 V at ss, but the ss trim wanted code -1.48, so code 0 sits at 0.354 and 0.031 V; ff spans 0.130 V and does not complete when hot at 0.05 to 0.10 V, and stages 14 and 15 do not complete at 27 C with 0.05 V. At its 100 ns wells the unchanged replica runs 90.0 to 94.7 ns cold and 37.7 to 52.9 ns hot. Rejected.

## Outcome

Out of reach with the structure that the specification names: the span is a property of nfet_01v8 and of the domain that the replica stands for, and a keeper that narrows the replica's span parts it from the domain. Meeting both ends would take a code that changes with temperature and supply, or a well that goes below 0 V, and the specification fixes one code trimmed at 27 C and a well of 0 to 0.40 V. The circuit is unchanged. The failing ends stand in the pending list with the figures above.

The mixed ends (0 C with VDDA 1.98 V and VDDL 0.58 V, 70 C with 1.62 V and 0.52 V) are not run by the trim bench; the single-device probe puts their wells at 0.11 to 0.21 V, inside the window.
