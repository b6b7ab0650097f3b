# Whole loop at the slow and fast corners

A full `signoff run` on an earlier commit of the same circuit (stopped before its loop bench), the CI run of the same circuit, and single-bench runs with `signoff sim` gave these results at the corners.

| Bench | ss_cold | ff_hot |
|---|---|---|
| trim readings at 27 C, 0.55 V, codes 4, 8 and 12 | 28.2, 28.3 and 27.1 mV, so the trim stops | 17.2, 68.8 and 191.8 mV, code 12 chosen |
| ripple, code 8, well preset at 0.20 V | 4.39 mV, shift 18.9 mV | 6.49 mV, shift -17.2 mV |
| trimmed lock from a 0 V well | no code | code 12, 65.9 ns, well 7 mV |
| replica, kill delay over the forced well steps | 58.0 to 70.7 ns | 31.7 to 32.8 ns |
| detector offset at 0.05 V | 0.64 ns | 1.15 ns |
| power-up, highest well | 8.9 mV | 26.8 mV |
| long code, highest well at VDDL 0.52 and 0.58 V | 28.9 and 30.2 mV, with C1 at 434 and 476 mV | not run |

At the ss process the loop does not pull the well up, even at 27 C, and in the long-code runs at ss_cold the well stays near 30 mV while C1 rises to the well limit. The replica's VDDL edges there go through nfet_01v8_lvt at about 26 nA/um (see the note on the kill delay). The kill delay is 58 to 71 ns there, and since its VDDA share stayed at 26 to 29 ns at every corner in the kill-delay runs, most of the excess comes before REF falls. The cause of the stuck well is not found yet. Each of these stands as a pending row or item.

At tt the ripple bench reads 147.6 mV with a mean shift of -76.2 mV, so with 50 mV on VDDL the loop does not hold its lock there either, and the trimmed lock at tt (code 7) settles at 100.3 ns without staying within 1 ns. The loop's settling at tt is the first thing to mend.
