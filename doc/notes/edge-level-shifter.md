# Level shifter

Each shifter is a Wilson mirror with nfet_01v8_lvt input devices of W 8 µm, L 0.5 µm. IN is driven from the measured node (CKL or MUX) and INB from one VDDL inverter. At ss, 0 C and 0.52 V the input devices carry about 1.3 µA each, six times what L 0.15 µm gives per µm there. The figures below come from a hand-run characterisation deck in the run folder (input and complement inverters as in the replica, body of the inverter NMOS at the well, 30 fF on OUT).

| Corner | Well | Rising delay | Falling delay |
|---|---|---|---|
| tt | 0.05 V | 2.67 ns | 2.69 ns |
| tt | 0.40 V | 2.64 ns | 2.36 ns |
| ss_cold | 0.05 V | 12.3 ns | 11.3 ns |
| ss_cold | 0.40 V | 12.5 ns | 9.4 ns |
| ss_cold, VDDL 0.495 V | 0.05 V | 19.7 ns | 18.4 ns |
| ss_cold, VDDL 0.495 V | 0.40 V | 20.0 ns | 14.7 ns |
| ff_hot | 0.05 V | 1.20 ns | 1.02 ns |
| ff at 70 C, 1.62 V, 0.52 V | 0.05 V | 1.93 ns | 1.75 ns |

## Mirror size and the pair's mismatch

The first mirror with the new input devices kept the first cut's sizes (diode and follower 4 µm, mirror 2 µm, L 0.35 µm). Its falling delay was 16.4 ns at ss_cold and 5.1 ns at tt, and a 30-seed run at tt gave a 3-sigma falling-delay difference of 1.65 ns for two shifters fed by the same edges, over the 1.5 ns budget. The spread follows the delay, not the PMOS thresholds. Wider or longer mirror devices made the pair worse, and smaller ones made it better (diode and follower 2 µm with a 1 µm mirror gave 1.37 ns, three 1 µm devices 0.70 ns). The mirror now uses three W 0.5 µm, L 0.35 µm pfet_01v8_lvt at unity ratio, and the first buffer stage is 0.42/0.42 µm, which brings the rising and falling delays together.

The 30-seed run of the final cell at tt gives a falling-delay difference of 0.53 ns at 3 sigma (0.73 ns on the rising edge). A Pelgrom estimate from one-sigma gate shifts of each device of one shifter gives 0.63 ns. The complement input device (97 ps a sigma), the diode (87 ps) and the mirror device (65 ps) dominate.

## Delay after a long high time

The falling delay grows slowly with the time since the last rising edge, because the diode's gate creeps towards VDDA while no current flows. At ss_cold it reads 10.47 ns after 100 ns high and 10.55 ns after 145 ns high (2.64 and 2.65 ns at tt). REF is high for 100 ns before it falls and FB for about 140 ns, so FB falls about 60 ps later than REF for the same input edge at ss_cold. The detector testbench keeps this difference in its offset.
