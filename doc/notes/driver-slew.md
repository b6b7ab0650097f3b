# Well driver slew and large-step overshoot

## First cut

In the first cut the well driver was inside the loop, and its rising slew against the 102 pF of the well model had to stay above the 0.1 V/us that the charge pump's boosted slew relied on. With 14 uA in the output stage a 0 to 0.4 V step on the input rose at 0.116 V/us at ss_cold, 0.120 V/us at tt and 0.125 V/us at ff_hot. The same steps overshot to 0.49 to 0.54 V, because the output stage slewed while the first stage wound up the Miller capacitor, and both had to unwind after the output arrived.

## Revision

The loop now closes through the replica-well follower, and the driver follows PWR through the domain filter, so its lag no longer winds C1 ahead of the replica. The first stage now runs at 0.5 uA into 5 pF and slews at 0.1 V/us, and the output stage still carries 14 uA.

A block-level deck (loop filter, follower, domain filter, driver and bias, run by hand) released HOLD with C1 driven through 10 kohm. With C1 stepped to 0.40 V the well reached 90% after 6.8 us at ff_hot, 7.4 us at tt and 8.4 us at ss_cold. It overshot by 13.5 mV at ff_hot and by less than 1 mV at tt and ss_cold. With C1 ramped to 0.39 V at 0.1 V/us, the boosted pump's slew, the overshoot was 5.7 mV at ff_hot and none at tt and ss_cold. The domain filter smooths every step before the driver, which removed most of the first cut's overshoot. At rest the well sat 0.24 to 0.36 mV below PWR, the driver's systematic offset.
