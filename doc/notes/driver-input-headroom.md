# Well driver input headroom

## Cause

The input pair must hold its gm near 5 uS so that the Miller capacitor stays near 5 pF, and a pfet_01v8 pair at 1 uA a side gives about 16 uS. Resistors in series with each source would take the pair's current and cost about 0.18 V of headroom. A probe of single devices showed a source-to-gate voltage of 0.94 V for pfet_01v8 W 16 µm L 0.5 µm at 0.5 µA at ss and 0 C, so with the input at 0.48 V and VDDA at 1.62 V only 0.20 V is left for the tail and the resistors together. The series resistors did not fit at ss_cold.

pfet_01v8_lvt was no way out. Its source sits only 0.28 to 0.58 V above the gate, below the 0.47 to 0.59 V of the NMOS mirror diode, so the pair would leave saturation with the input near 0 V.

## Fix

The tail is split into two 1 µA sources, one at each source of the pair, and the degeneration resistor (about 250 kΩ of res_high_po in four segments) joins the two sources. It carries no current at balance, so it costs no headroom, and it lowers the pair's gm about threefold. The follower's DC sweep from 0 to 0.48 V at tt, ss_cold and ff_hot left the tail 0.18 V of source-to-drain voltage at ss_cold with the input at 0.48 V, and the output within 1.3 mV of the input at 0.02, 0.05, 0.40 and 0.48 V.
