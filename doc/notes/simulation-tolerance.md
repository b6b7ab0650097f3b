# Integration method and tolerances for the whole macro

## Synchroniser double-clocked

In the first whole-macro run RUN rose and fell again on later REF edges, so the loop filter was cleared every other cycle and the well never moved. REF rang by about 20 mV from one time step to the next after each edge, the trapezoidal rule's ringing, and the kit flip-flops clocked twice on it. Gear integration (`method=gear` in the configuration's spice options) removed the ringing, and RUN then stayed high.

## Detector latches flipped by large steps

With Gear and the default charge tolerance, the replica bench read an up pulse where the replica was late at the 0.15 V step, and the well that gave zero net charge came out as 142 mV instead of about 205 mV. The DN latch had set on the rising edge of FB. A rerun with a 0.05 ns maximum step showed no such set, so the cause was numerical: the default `chgtol` of 10 fC is larger than the charge on the detector's femtofarad nodes, so the step control ignored them and stepped over the latch's decision. `chgtol=1e-15` gave the same monotonic charges as `reltol=3e-4` or `trtol=1` on the same bench, at about 1.5 times the run time. The detector's arming latches now also wait for the inverted input, so a rising input can never set them.

## Cost and step size

With these settings the whole macro costs about 14 s of CPU for each beat cycle at tt (30 cycles in 412 s, by hand on the loop deck), against 5 s in the plan. A maximum step of 2 or 4 ns instead of 1 ns made the run no faster, and in those runs the well stayed near 0 V for 30 cycles while it rose and completed at 1 ns. That difference is not explained, and every loop deck keeps the 1 ns step.
