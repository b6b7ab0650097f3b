# Well driver slew and large-step overshoot

## Rising slew margin

The rising slew is set by the output stage's PMOS source against the 102 pF of the well model, because the first stage can slew Cc faster (2 µA into 5.1 pF, about 0.39 V/µs). With 13 µA in the output stage, a 0 to 0.4 V step on INP rose at 0.108 V/µs at ss_cold, too close to the 0.1 V/µs that the charge pump's boosted slew relies on. The output stage now carries 14 µA, which gives 0.116 V/µs at ss_cold, 0.120 V/µs at tt and 0.125 V/µs at ff_hot (20 to 80% of the step, measured on the 100 pF node).

## Overshoot after a large step

A step on INP overshoots by far more than the small-signal phase margin suggests. From 0 to 0.4 V the 100 pF node peaks at 0.49 V at ss_cold, 0.52 V at tt and 0.54 V at ff_hot. From 0.05 to 0.4 V it peaks at 0.48 to 0.52 V. A 0.1 V/µs ramp from 0.05 to 0.40 V overshoots by 14 to 28 mV, and the output lags the ramp by 0.11 to 0.14 V when the ramp ends.

The cause is large-signal. With the well at 0 V the output NMOS is in deep triode and the first-stage output sits about 0.15 V above its normal level, and during a step the output stage slews while the first stage winds Cc up. Both must unwind after the output arrives, and the output keeps rising meanwhile. A tail of 2 x 0.3 µA, which makes the first stage slew slower than the output, cut the 0.05 to 0.4 V step's peak to 0.43 to 0.47 V, but the slew at ss_cold fell to 0.101 V/µs, so it was not kept.

This is open. The charge pump's boosted slew and the loop's lock from 0 V should be checked against this lag and overshoot, and not against the slew figure alone.
