# Well driver input offset

## Cause

In the revised architecture the domain's well differs from the replica's well by the well driver's offset alone, so its 3-sigma input offset must stay at or below 3 mV. The first-cut driver split its tail into two 1 uA sources joined by about 250 kohm of degeneration, and loaded its pair with NMOS mirrors of W 2 um, L 1 um. Any current mismatch in the tails or the loads reached the input through the degenerated transconductance of about 5 uS. A 30-seed mismatch run of that driver as a follower at 0.2 V, at tt and by hand, gave a sigma of 17.3 mV (3 sigma 52 mV).

## Fix

The degeneration and the split tail are gone. A single 0.5 uA tail feeds a pfet_01v8 pair of W 30 um, L 5 um (150 um2 a device) in weak inversion, whose offset is its threshold spread. The mirror loads are nfet_01v8 W 3 um, L 20 um, which run in strong inversion, so their mismatch enters the offset at about a third. The pair's low current keeps the Miller capacitor at 5 pF for a unity-gain frequency of 112 to 160 kHz at the corners.

The same 30-seed run of the new driver gave a mean of -0.40 mV and a sigma of 0.85 mV, so 2.55 mV at 3 sigma, at 0.05, 0.225 and 0.40 V alike. Each pair device is drawn as four fingers around a common centroid with dummies at both ends.

The cost is the first stage's slew, 0.1 V/us, because the tail charges 5 pF. The driver is outside the loop now, so this slows only the domain's well behind PWR.
