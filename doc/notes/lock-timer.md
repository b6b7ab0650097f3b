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
