# Schematic resized while the layout was drawn

Two LVS runs failed on sizes that had been right before: the clock slope capacitor went from 10 to 11 um square, and the ramp source from W 1.25 to 1.7 um, in cells/replica.spice while the replica was being drawn. The layout script now reads every device's size from cells/replica.spice by instance name, and stops with an error where a length that the stage's geometry assumes (the discharge, output and precharge devices' L) or a capacitor's square shape changes. A changed width or finger count is drawn without editing the script.
