# Lock timer

The lock timer holds a small MIM capacitor (TIMER) at VDDA through two PMOS in series while UP and DN are both low. While either is high, one of two NMOS switches connects TIMER to a starve device that copies the bias diode (1 uA from NBIAS), and an inverter raises LONG once TIMER falls past its threshold. Once both outputs are low again the PMOS pair recharges TIMER and LONG falls within 0.3 to 0.9 ns.

| Figure (lock timer bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector's reset pulse, longer output at zero skew | 1.20 ns | 2.08 ns | 0.87 ns |
| LONG into an UP and a DN pulse | 4.47 and 3.68 ns | 6.06 and 5.34 ns | 3.98 and 3.20 ns |
| phase error at which LONG rises | 3.28 and 2.48 ns | 3.99 and 3.26 ns | 3.11 and 2.33 ns |
| LONG on the reset pulses and on 1 ns errors | none | none | none |

An UP pulse trips about 0.8 ns later than a DN pulse. During an UP pulse the PMOS on DN stays on, so the node between the two PMOS is discharged with TIMER.

## Charge sharing with the starve device's drain

The first cut had a W 4 um starve device (2 uA) and a 1.5 x 1.5 um capacitor. Its drain rests at 0 V between pulses and took about half of TIMER's charge the moment a switch closed, so LONG rose 1.3 to 1.6 ns into a pulse at tt and fired on both 1 ns errors (`signoff sim signoff/globodybias.toml lock_timer --corner tt`, false_long_pulses 2). The starve device is now W 2 um, whose smaller drain takes about 0.45 V off TIMER at once, and the capacitor is 1.3 x 1.3 um.

## Starve device above the switches

With the starve device between TIMER and the switches, its source floats up to about 0.24 V between pulses. Each pulse then pulled the device's channel charge out of NBIAS, which sagged by 36 mV and recovered over about 10 ns, so the current came out at 0.79 uA for W 2 um and 1.16 uA for W 4 um instead of 1 and 2 uA, and the trip did not shorten with a wider device (a hand-run deck of the timer alone at tt). The same sag would have moved the pump's currents, which share NBIAS. The starve device is now under the switches with its source on VSS, where its gate charge stays put.

## Quiet count

Closed-loop runs from a 0 V well gave the cycles below, each counted from the cycle EN rises, with a count of 48. They are hand-run decks of the loop bench at tt (code 8, 110 cycles) and of the trimmed lock at ss_cold (code 0) and ff_hot (code 15), 126 cycles each, which also saved UP, DN and LONG. `signoff sim signoff/globodybias.toml loop --corner tt` and `signoff sim signoff/globodybias.toml trim --corner ss_cold` gave the same figures at tt and ss_cold.

| Cycles from EN | tt | ss_cold | ff_hot |
|---|---|---|---|
| last long pulse | 51 | 65 | 35 |
| lock, every delay within 1 ns of the settled delay | 62 | 70 | 56 |
| LOCK rises | 99 | 113 | 83 |
| LOCK after the lock | 37 | 43 | 27 |

Every run approached 100 ns from above without overshoot, with an UP pulse in every cycle until the last long one. With the first count of 32, LOCK would have risen 11 cycles after the lock at ff_hot, where the loop gain is lowest. A trip 20% longer there (4.8 ns on an UP pulse) ends the long pulses 8 cycles earlier, after the 4.94 ns pulse of cycle 27 instead of the 3.76 ns pulse of cycle 35, which would have left LOCK 3 cycles after the lock. The count is therefore 48.

The nine flip-flops that REF now clocks and the dummy clock load on FB raised the supply current at tt from 35.0 to 35.9 uA in the loop bench.
