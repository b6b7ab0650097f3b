# Replica clock and shifter inputs

CKL and MUX each drive one shifter input (nfet_01v8_lvt, W 8 um, L 0.5 um) and one complement inverter whose output drives the shifter's other input. The two complement inverters are identical (pfet_01v8_lvt 8/0.35 um, nfet_01v8_lvt 2/0.5 um on PWR), so the falling edge that the detector uses passes one PMOS edge in VDDL before each shifter. The loop locks MUX's fall to CKL's fall, so the locked delay d is CKL's high time plus the difference of the two shifter paths.

## Two-inverter clock buffer

CKL was first made from BCLK by two inverters with equal NMOS and PMOS load-to-width ratios (nfet_01v8_lvt at L = 0.5 um on PWR). The high time was measured in a bench of the buffer, its loads and one shifter, at tt with a 0.20 V well, ss, 0 C with 0.40 V and ff, 70 C with 0.05 V.

| First inverter P/N | Second inverter P/N | High time tt | ss, 0 C, 0.52 V | ss, 0 C, 0.495 V | ff, 70 C | CKL transitions at ss, 0 C |
|---|---|---|---|---|---|---|
| 16/16 um | 16/16 um | 99.85 ns | 102.63 ns | 103.86 ns | | 3.4 and 2.0 ns |
| 36/18 um | 24/12 um | 99.72 ns | 100.81 ns | 101.20 ns | 99.59 ns | 2.2 and 1.6 ns |
| 64/21 um | 32/10.5 um | 99.74 ns | 100.31 ns | 100.48 ns | 99.56 ns | 1.8 and 1.7 ns |
| 128/42 um | 64/21 um | 99.51 ns | 100.19 ns | 100.28 ns | 99.37 ns | 1.2 and 1.2 ns |

The 64/21 and 32/10.5 um pair holds the high time within 0.5 ns of 100 ns at the three corners, but its edges stay above 1 ns at ss, 0 C. MUX falls through the selected tap device in 4 to 7 ns, and the shifter's delay depends on its input slope, so in the whole replica bench (six-chain replica before its final sizing) MUX to FB was 0.9 ns longer than CKL to REF at tt and 2.3 ns longer at ss, 0 C. Weakening the second inverter's NMOS to 4 um slowed CKL's fall toward MUX's and brought the difference to 0.3 ns at tt and 1.3 ns at ss, 0 C, but moved the high time to 100.9 ns at tt with a 0.05 V well.

## CKL from the BCLK pin

CKL is now the BCLK pin through a res_high_po of about 5.6 kohm and a MIM capacitor, first 10 x 10 um (about 200 fF). Both edges of CKL pass the same RC, so its high time is the pin's, and the RC gives CKL's fall about the slope of MUX's at every corner because the resistor and the capacitor are slowest at ss, 0 C, where MUX is slowest too. The launch of EV still comes from BCLK through its own inverter. In the replica delay deck with the final replica:

| Corner, code | Well | CKL high time | CKL to REF | MUX to FB | Difference |
|---|---|---|---|---|---|
| tt, code 8 | 0.200 V (lock) | 100.02 ns | 6.28 ns | 6.23 ns | -0.05 ns |
| ss, 0 C, 0.52 V, code 1 | 0.393 V (lock) | 100.03 ns | 19.29 ns | 19.76 ns | 0.48 ns |
| ff, 70 C, 0.58 V, code 13 | 0.012 V (lock) | 100.02 ns | 2.50 ns | 2.32 ns | -0.18 ns |

The figures at 0.05 and 0.40 V are in the report of the replica delay runs and stay within 0.5 ns except at tt with a 0.05 V well.

## In the sign-off bench

With the drawn shifter pair's wiring and the corner's resistors and capacitors, the interface bench put the path difference at the zero-charge well at 0.72 ns at ss_cold with the 10 x 10 um capacitor (code 1). Hand runs of the same deck gave 0.06 ns at tt and 0.76 ns at ss_cold with 10 x 10 um, -0.38 and -0.50 ns with 12 x 12 um, and -0.88 and -1.92 ns with 14 x 14 um. The capacitor is now 11 x 11 um, and the interface bench gives -0.12 ns at tt, 0.07 ns at ss_cold and -0.16 ns at ff_hot (code 15), with CKL's high time at 100.02 to 100.04 ns at every corner and well step.
