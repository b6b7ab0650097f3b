# Crossings of the specification's ranges

The signed corners pair slow transistors with high resistors and capacitors and cold temperature with low supplies. Three crossings break those pairings: ss, 0 C, VDDA 1.62 V, VDDL 0.52 V with low resistors and capacitors (ss_lowrc); ff, 70 C, 1.62 V, 0.52 V (ff_lowvdd); and ff, 70 C, 1.98 V, 0.58 V with high resistors and capacitors (ff_highrc). Each block's shortest bench was run once at each crossing, by hand and outside CI, from the deck that `signoff sim` wrote for it at tt with the crossing's models, temperature and supplies in place of the corner's.

## Replica interface

The interface bench (replica, shifter pair with its extracted wiring, detector and pump, with the well forced from 0.05 to 0.40 V) ran with code 1 at ss_lowrc and code 15 at both ff crossings, the codes that put the zero-charge well inside the steps. These runs came before the replica was drawn, so the replica is its schematic with the kill ramp source at W 1.7 um, and the kill delay is measured to EV's fall.

| Figure | ss_lowrc | ff_lowvdd | ff_highrc | Row |
|---|---|---|---|---|
| CKL high time | 100.02 to 100.03 ns | 100.02 to 100.03 ns | 100.03 to 100.04 ns | 99.5 to 100.5 ns |
| Kill delay | 53.2 to 53.9 ns | 34.6 to 35.1 ns | 42.9 to 43.1 ns | 30 to 65 ns |
| Time from the kill pulse's end to the next launch | 31.0 to 31.7 ns | 49.0 to 49.6 ns | 36.7 to 36.9 ns | at least 5 ns |
| CKL to REF | 21.7 to 21.8 ns | 3.9 ns | 2.2 to 2.3 ns | at most 25 ns |
| MUX to FB where the replica completes | 23.2 to 27.5 ns | 3.7 ns | 2.1 ns | at most 25 ns |
| Path difference at the zero-charge well | 2.17 ns | -0.16 ns | -0.12 ns | -0.5 to 0.5 ns |
| Zero-charge well | 392 mV | 270 mV | 56 mV | |
| Delay error at the zero-charge well | -2.46% | 0.14% | 1.13% | |

Two figures miss at ss_lowrc. CKL's falling slope comes from a res_high_po and a MIM capacitor, so it is fastest with low resistors and capacitors, while MUX's slope comes from slow transistors. CKL then falls faster than MUX and the REF shifter answers 2.2 ns sooner than the FB shifter, which shortens the locked delay by 2.5%. The MUX to FB path reads 27.5 ns at the 0.35 V step, where the replica completes late and its tap devices discharge MUX slowly, and 23.2 ns at 0.40 V. Both stay listed in the pending list as a crossing miss. A CKL slope that follows the transistors rather than the passives would need a buffer, and the two-inverter buffer tried first could not hold CKL's high time (design note on the replica drivers).

The other blocks' crossing runs are in their design notes: the well limit's start-up and trip point, the power-up clamps, the replica-well follower and the well junction's transients.
