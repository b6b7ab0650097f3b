# Short replica stages against the PMOS share

## Failure

The first sizing kept one chain of sixteen stages, one tap per stage, with the taps 9% apart. At tt, 27 C, 0.55 V and a 0.20 V well the first tap then sits near 47 ns, so the stage after it must add only about 4.7 ns. With nfet_01v8 discharge devices at L = 1 um, each stage output drives a gate of about 9 fF per um of the next discharge device, and the lvt PMOS of the output inverter carries only about 10 nA/um at 0 C with half of VDDL on its gate. The output of a short stage therefore lagged its dynamic node by a large share of the stage. In a probe of eight stages of 4 um discharge devices and 8 um output PMOS with no added load (about 8.7 ns a stage at tt with a 0.20 V well), the dynamic node reached VDDL/2 at 75% of the stage delay at tt and at 62% at ss, 0 C, 0.52 V with a 0.37 V well, against the 90% that the well's control over the delay needs.

## Fix

The taps now come from six chains that start together on EV. Tap k is stage k/6 of chain k mod 6, so the step from one tap to the next in the same chain is 1.08 to the sixth power, about 59%, and no stage is shorter than about 20 ns at tt. The device count stays at sixteen stages. A code now passes one to three stages, so a stage's mismatch weighs more in its code, which the mismatch run covers.
