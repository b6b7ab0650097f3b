# Ramp and width capacitors shorted to VSS

When the ramp and width capacitors moved to the left of the kill path, LVS found RAMP and WIDTH merged into VSS. The kit's MIM generator brings the bottom plate up to metal 4 in a tab on the capacitor's right side, and the metal 4 wire from the top plate now ran right, across that tab, to the kill path's lines.

The top plate's wire now rises 1 um above the capacitor before it turns toward its line, and the tab's wire still leaves downward to VSS.
