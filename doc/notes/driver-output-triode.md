# Well driver output stage at 0.05 V

## Cause

With the well at 0.05 V the output NMOS has only 0.05 V across it. The first cut used W 26 µm L 1 µm, which sat in moderate inversion, and its output conductance (143 µS) came close to its gm (194 µS). The second stage then had a gain below 2, the Miller multiplication was weak, and the loop's unity-gain frequency fell to 72 kHz at tt against 121 kHz with the well at 0.40 V.

## Fix

The output NMOS is now W 52 µm L 0.5 µm in four fingers, so it runs in weak inversion, where the drain current saturates within a few thermal voltages. Its output conductance at 0.05 V fell to 102 µS against a gm of 255 µS, and the unity-gain frequency at 0.05 V rose to 89 kHz with the first degeneration value. The mirror ratio no longer matches the load exactly, which adds about 1 mV of systematic offset. That offset is inside the delay-locked loop and does not move the locked well.
