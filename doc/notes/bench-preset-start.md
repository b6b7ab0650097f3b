# Presets that the start pulled down

## Failure

The closed-loop benches that start from a preset filter set C1, C2, PWR, the driver's input, VPW and the domain's well with `.ic` and raised EN 0.1 ns into the run. In a ripple run at tt preset at 0.195 V, the domain's well read 162.6 mV on average over the first microsecond and 189.9 mV over the second, so the quiet window measured a well still climbing back, and the ripple bench reported a shift of +41.5 mV that was mostly this recovery. VPW fell to 29 mV within the first nanosecond. While EN was low at the operating point, HOLD was high, and in the first nanosecond of the run the driver's clamp (W 10 um, L 0.15 um) and the follower's clamp emptied the nodes that `.ic` had set. Presetting HOLD to 0 V as well did not help, because the control drove it high again until EN's rise reached it.

## Fix

A run from a preset now has EN high at its operating point, and `.ic` sets only C1 and C2. The followers and the driver then start at their own levels. In the same run the domain's well stayed within 0.3 mV of 198.9 mV over the first 2 us, RUN rose 0.4 us in, as two REF edges after EN, and the acquisition flag takes whatever state the operating point gives it. Each preset run prints `preset_drop_mv`, the preset less C1 two cycles in. The long-code bench keeps EN rising at the start, because it needs the acquisition flag set, and the clamps' dip does not matter for the limit that it tests.
