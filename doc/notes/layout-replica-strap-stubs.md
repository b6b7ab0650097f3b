# Supply strap stubs on the first gate

The first LVS run reported BCLK shorted to VDDL and REF shorted to VDDA. Each PMOS group beside the channel has an n-tap strap whose metal 2 stub runs to the supply's line, and that stub sat 0.3 um below the group's top. The gate stub of the group's first device, the launch inverter (BCLK) and the REF inverter (REF), lay 0.18 um below it, so the two 0.2 um wires overlapped.

The strap's stub now leaves from 0.4 um above the group, 0.88 um from the first gate stub, and the n-well reaches 0.9 um above the group to keep the tap enclosed.
