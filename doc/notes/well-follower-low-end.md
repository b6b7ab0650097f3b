# Replica-well follower at the low end of the well

## Design

The follower is a two-stage Miller amplifier. A pfet_01v8 pair (W 40 um, L 1 um each) on one unit of the PBIAS source (0.94 uA) drives an nfet_01v8 mirror (W 4 um, L 4 um). The first stage's output drives the gate of an nfet_01v8 sink on PWR (W 40 um, L 0.5 um), and five units of the PBIAS source (4.7 uA) feed PWR from VDDA. A 1.67 pF MIM capacitor in series with 50 kohm of res_high_po runs from the first stage's output to PWR. The decoupling capacitor (10 pF) and the HOLD clamp (W 2 um, L 0.15 um) are as before.

| Port | Use |
|---|---|
| C2 | non-inverting input, from the loop filter |
| PWR | output, the replica's p-well |
| HOLD | high pulls PWR to ground |
| PBIAS | gate of the tail and of the output source |
| NBIAS | unused, kept for the common bias interface |
| VDDA, VSS | supplies |

The sink runs in weak inversion with PWR at 0.05 V and above. With PWR at a few millivolts it runs in triode, where its own gain falls below 1, but the first stage's gain still holds PWR within 1 mV of C2. The sink's gate then rises about 0.1 V, and the first stage keeps about 0.17 V across the input device at ff_hot (operating point with C2 at 5 mV). The 50 kohm resistor moves the Miller zero into the left half plane near 2 MHz, which added about 18 degrees of margin with PWR at 0.40 V in scratch runs with an ideal resistor. The offset moves by at most 1.2 mV between the two ends of the range.

## Results

The figures come from `signoff sim signoff/globodybias.toml replica_well --corner tt` (and ss_cold, ff_hot). The crossings were run with the same bench from a scratch configuration that adds three corners (ff, 70 C, 1.62 V, low R and C; ss, 0 C, 1.62 V, low R and C; ff, 70 C, 1.98 V, high R and C). Offsets are PWR minus C2, with C2 at 5 mV (low) and at 0.40 V (high). Phase margin and unity-gain frequency are the worst of the two well levels, 0.05 and 0.40 V, and the supply current is taken with the well at 0.05 V.

| Corner | Low offset (mV) | High offset (mV) | Phase margin (deg) | Unity-gain frequency (kHz) | Supply current (uA) |
|---|---|---|---|---|---|
| tt | 0.67 | -0.22 | 74.3 | 567 | 5.68 |
| ss_cold | 0.57 | -0.19 | 77.2 | 540 | 5.49 |
| ff_hot | 0.92 | -0.27 | 70.0 | 584 | 5.87 |
| ff, 70 C, 1.62 V | 0.91 | -0.27 | 69.4 | 565 | 5.67 |
| ss, 0 C, 1.62 V, low R and C | 0.57 | -0.19 | 70.6 | 663 | 5.49 |
| ff, 70 C, 1.98 V, high R and C | 0.92 | -0.27 | 76.7 | 475 | 5.87 |

The single-stage follower gave a low offset of 24 to 28 mV in the same bench (28.2 mV at ff_hot), with 4.7 uA. The loop gain at ff_hot and ss_cold has a single 0 dB crossing and 37 to 40 dB of gain margin, and its DC value is 49 to 54 dB at 0.05 V and 76 dB at 0.40 V (the bench's AC sweep written out to a file).

The kick transient gives a step of 14.9 to 19.1 mV and a recovery within 1 mV in 590 to 735 ns, against 640 to 910 ns before. With the transient's step halved to 0.5 ns at the three corners, the kick step moved by at most 0.003 mV and the recovery by at most 0.09 ns, and the DC and AC figures did not move.

## Near the floor

Below 0.05 V the loop gain falls with the sink's gain in triode. With the bench's well level at 12 mV, where the trimmed ff_hot die locks, the unity-gain frequency is 140 to 143 kHz at the three corners with 93 degrees of margin, and at 5 mV it is 44 to 47 kHz. That is under the 300 kHz of the row, which is judged at 0.05 V only. At 12 mV it is still about seven times the loop's crossover at ff_hot (21 kHz), so the follower adds about 8 degrees of lag there. The triode sink also holds PWR against the kick, which recovers within 1 mV in 70 to 85 ns at 12 mV.

## Hold and mismatch

With HOLD high and C2 cleared, PWR sits at 1.1 to 1.4 mV at the three corners. With HOLD high and C2 held at 0.40 V, the amplifier drives its sink off and the 4.7 uA source meets the clamp alone, and PWR sits at 2.1 mV (operating points by hand). Over 20 mismatch samples at tt, on the same sizes with an ideal 50 kohm resistor, the low offset has a sigma of 2.1 mV and spans -2.7 to 6.1 mV. The loop removes it, and PWR can still reach the 12 mV lock point at ff_hot with a 3-sigma offset.

In those samples the bench's open copy, which has its own draw of mismatch, was biased away from the operating point found on the closed copy, and its loop gain was not valid. The bench is sound for the rows, which are judged without mismatch.

## Not run

The power-up bench was not rerun. The new output source turns on as VDDA rises, as the well driver's does, and the clamp holds PWR only once HOLD is high.
