# Stage outputs left high at ss, 0 C, 0.495 V

## Failure

At ss, 0 C with VDDL 25 mV below its 0.52 V and the well at its lock (0.393 V, code 1), the replica completed in 128 ns at 5 MHz but in 158 ns at 1 MHz. At the next launch the outputs of the six first stages were still at 0.15 to 0.34 V. Each output is pulled down only by its output NMOS, an nfet_01v8_lvt at L = 0.15 um in the grounded substrate, which carries about 30 nA/um there and starts only once its dynamic node has risen. A partly high output kept the next stage's discharge device and its tap device partly on, so the next evaluation started early.

## Fix

Each stage output now has a 0.42/2 um nfet_01v8 to VSS with its gate on KILL, which clears it during the kill pulse. Its long channel keeps the crowbar current small while the output PMOS is still on at the start of the pulse: the replica's VDDL current rose from 10.8 to 11.3 uA at tt. The outputs are now below 1 mV at the next launch. The sixteen devices take the replica from 140 to 156 MOSFETs.
