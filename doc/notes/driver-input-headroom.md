# Well driver input headroom

## Cause

The input pair must hold its gm near 5 uS so that the Miller capacitor stays near 5 pF, and a pfet_01v8 pair at 1 uA a side gives about 16 uS. Resistors in series with each source would take the pair's current and cost about 0.18 V of headroom. A probe of single devices showed a source-to-gate voltage of 0.94 V for pfet_01v8 W 16 µm L 0.5 µm at 0.5 µA at ss and 0 C, so with the input at 0.48 V and VDDA at 1.62 V only 0.20 V is left for the tail and the resistors together. The series resistors did not fit at ss_cold.

pfet_01v8_lvt was no way out. Its source sits only 0.28 to 0.58 V above the gate, below the 0.47 to 0.59 V of the NMOS mirror diode, so the pair would leave saturation with the input near 0 V.

## First fix

The tail was split into two 1 µA sources, one at each source of the pair, and a degeneration resistor of about 250 kΩ joined the two sources. It carried no current at balance and lowered the pair's gm about threefold.

## Revision

The degeneration passed every tail and load mismatch to the input at its full value and set a 3-sigma offset of about 52 mV, so it was removed (see the note on the well driver's input offset). The pair now runs at 0.25 µA a side, which lowers its gm instead. At ss_cold with the input at 0.40 V the tail keeps 0.17 V of source-to-drain voltage (tail node at 1.45 V), and at ff_hot with the input at 0.05 V the pair keeps 0.33 V between its source and the mirror diode (0.96 V against 0.63 V), in the driver's stability bench.
