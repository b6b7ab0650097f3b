# The well junction diode in the follower's bench

The kit's pw2dn diode with area 3000 and perimeter 240 carries a series resistance of about 3e-13 ohm. Three failures came from it in the replica-well bench, and each has its workaround.

## Operating point

With the diode on PWR of the open-loop copy, whose DC level a 1 GH inductor closes through the amplifier, the operating point put PWR at 0.14 V for a target of 0.40 V. The node's own conductance, a few uS, is lost to rounding beside the diode's 3e12 S. The bench now holds PWR at vwell through a second 1 GH inductor from a source, and finds the C2 level that sets the well from a closed copy without the diode.

## AC

Held that way, the operating point was right, but the AC loop gain at low frequency read 3.3 dB instead of 35 dB, for the same reason. The diode now hangs on a 0 V source used as a current probe, so its resistance sits on a node of its own and PWR's row keeps its conductance. The loop gain then agreed with a run without the diode except for the junction's 0.8 pF.

## Transient

The diode stopped five of the twelve kick transients (ff_hot with the well at 0.05 V, and both fast crossings at both ends of the well range) with "timestep too small", at its full area and with its area shrunk to 1e-12. ngspice's `.if` cannot remove it either, because with the kit loaded `.if` fails on the kit's own undefined parameters. The bench now sets the diode's multiplier from a parameter and switches it to m=0 with `alterparam` and `reset` before the transient. The kick results then equal those of a deck without the diode.
