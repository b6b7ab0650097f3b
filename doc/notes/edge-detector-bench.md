# Detector testbench

The detector bench drives both shifters, the detector and the pump with launch and completion edges a set time apart, through 1 kohm with 1 ns edges, and loads the pump with the loop filter built from kit devices. It takes the offset from the net charge per cycle at skews of -2, 0 and +2 ns, two cycles each, with ACQUIRE low. A second pump with its output held at the well voltage gives the up and down currents, the boost and the UPOK block. The last three cycles hold a completion 1 ns after the kill and two slow precharges, and the bench counts the UP and DN edges there.

## Late launch edges

A second detector with its own pump and bias runs beside the first, driven straight from sources through 1 kohm, so that its edges do not depend on the shifters. Its cycles end with the kill setting DN, and its launches bring late edges into the clear, with FB, REF or KILL last on fast edges and on 60 ns ramps. Any UP or DN edge between a clear and the next falling edges is printed as `late_clear_pulses` and added to `extra_pulses`.

## Integration

The net charge per cycle is the integral of the current in a zero-volt source between the pump and C1. With the trapezoidal rule, that current rang at ±50 µA from step to step while the pump was idle. The testbench uses Gear integration.

## Supply in the control block

A `.param` is not visible inside `.control`, so the bench reads the supply from `v(vdda)` for its edge thresholds. A deck parameter named `pwr` fails to parse in ngspice, because `pwr` is a built-in function.

## Mismatch seeds

A `.option seed=N` placed after a corner header's own `.option seed=1` left every sample with the same draw, so a first 30-seed run of the shifter pair read a sigma of zero. The mismatch runs now copy the header with its seed replaced.

## Mismatch of the detector and pump

A 30-seed run at tt drove REF and FB from sources in place of the shifters, so that only the detector and the pump vary. A Pelgrom estimate from one-sigma gate shifts of each device in the same deck agrees with it.

| Well | 30 seeds, mean | 30 seeds, 3 sigma | Pelgrom, 3 sigma |
|---|---|---|---|
| 0.05 V | 0.22 ns | 0.75 ns | 0.77 ns |
| 0.40 V | 0.16 ns | 0.37 ns | 0.41 ns |

At 0.05 V the copy regulator's input pair and loads (about 90 ps each a sigma), the up switch and its dump (96 ps each, through the up source's tail voltage), and the down and copy sources (64 ps each) dominate. The detector's own devices add 14 ps. Without mismatch this deck reads 0.16 ns at 0.05 V and 0.15 ns at 0.40 V, more than the bench itself, because sources with 1 ns edges stand in for the shifters.
