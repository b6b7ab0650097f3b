# Output inverters at ss, 0 C

## Failure

With a plain output inverter on each stage the replica was as slow at ss, 0 C, 0.52 V with a 0.40 V well as at ss, 27 C, 0.55 V with a 0.20 V well (delay ratio 1.00 to 1.04 at code 8, replica delay deck, four-chain chain). The discharge alone would have given 0.79 (discharge of a fixed load through a 2/1 um nfet_01v8 from VDDL to VDDL/2, same corners). The difference was the output inverter: at 0 C its lvt PMOS needs the dynamic node much lower before it can lift the stage output against the next stage's gate, and the time the node spends getting there counts against the cold end of the well range.

## Fix

The output NMOS is four times as wide as the output PMOS, nfet_01v8_lvt at L = 0.15 um, with its body in the grounded substrate rather than in PWR. The switching level of the stage is then set by the ratio of two devices that both weaken about fivefold from 27 C to 0 C at ss (lvt NMOS at L = 0.15 um without body bias, 4.6 times; lvt PMOS with half of VDDL on its gate, 4.8 times), instead of by the PMOS alone. In the four-chain probe the cold ratio fell from 1.00 to 0.90, and the hot ratio rose from 0.74 to 0.78. In the final six-chain replica with the precharge on EV the cold ratio is 0.99 (see the note on the well range), so the cold end stays close to 0.40 V. The output NMOS is the only replica NMOS outside PWR apart from the kill path.
