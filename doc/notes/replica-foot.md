# Foot node below VSS

## Failure

At ff, 70 C, 0.58 V, MUX drooped from 0.63 V to 0.53 V (91% of VDDL) between the end of the precharge and the next launch. The shared foot is switched off by EV, which falls within half a nanosecond at the kill, and its channel charge and overlap capacitance pulled the floating foot node to -0.26 V. Every tap device then had 0.26 V on its gate-source junction and leaked MUX down through the selected branch.

## Fix

A 1/0.5 um nfet_01v8_lvt from the foot to VSS with its gate on EVB holds the foot at VSS while EV is low. It conducts at most about 3 uA at 0 C, so it cannot hold back the precharge of a stage whose input is still high. MUX now stays at 100% of VDDL at ff, 70 C.
