# Metal 3 notches and stubs on the channel lines

Magic reported 14 "Metal3 spacing < 0.3um (met3.2)" errors on the VSS line, where a via2 and a via3 landed 0.2 um apart. Their pads, 0.34 and 0.38 um wide, stood out of the 0.3 um line and left a notch between them. The channel lines are now 0.4 um wide, which holds every pad.

Two further runs reported "Metal3 minimum area < 0.24um^2 (met3.6)". First, the stack from metal 1 to metal 4 on each tap gate and on the VDDA ring has only a via pad on metal 3; that pad is now 0.5 um square. Later, once each port was labelled at the top of its own line, TRIM3 and TRIM3_N each reached a single select gate and were drawn as a pad alone; every line is now at least 0.6 um long.
