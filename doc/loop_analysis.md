# Loop analysis

## The loop per beat cycle

The loop is sampled once per beat cycle. The detector compares FB's fall with REF's fall, and the pump moves its base current I into the filter for the length of the pulse. At the frequencies where the loop acts, C1 and C2 move together, so one cycle with a delay error e moves the replica's well by I e / (C1 + C2). The replica's delay d falls with the well at a slope K = -dd/dV, so the error left after one cycle is e (1 - beta) with

beta = I K / (C1 + C2).

C1 is 5.0 pF and C2 2.7 pF (loop filter cell). K is the slope of the replica's delay at 100 ns, from the replica's forced-well runs (design note on the replica well range) near the code that the trim picks at each process. The base current is 1.4 uA where the pump's down source is saturated and falls to about 0.9 uA near a 0.05 V well (design note on the charge pump).

| Corner, code | K at 100 ns | I | beta | Unity-gain frequency |
|---|---|---|---|---|
| tt, code 8, well near 0.19 V | 412 ns/V | 1.4 uA | 0.075 | 60 kHz |
| ss_cold, code 1, well near 0.38 V | 514 ns/V | 1.4 uA | 0.093 | 74 kHz |
| ff_hot, code 15, well near 0.06 V | 382 ns/V | about 0.9 uA | 0.045 | 36 kHz |

The unity-gain frequency is beta f / (2 pi) with f = 5 MHz. The loop filter's series resistor (200 kohm) with C1 and C2 in series puts a pole at 455 kHz, the replica-well follower's unity-gain frequency is at least 300 kHz (row replica_well_unity_gain), and the domain path sits outside the loop. Every pole inside the loop therefore lies at least five times above the crossover, and the loop settles as a first-order loop without overshoot.

## Acquisition

From a well at 0 V the replica is killed every cycle. The kill counts as a completion, so each cycle gives an UP pulse of about the kill delay less the reference path, 35 ns at tt. While the acquisition flag is set, the boost adds 1 uA after about 14 ns of each pulse, so C1 and C2 rise by about (1.4 uA x 35 ns + 1 uA x 21 ns) / 7.7 pF = 9.1 mV a cycle at tt, and the well reaches 0.19 V about 21 cycles after RUN rises. The driver's slew is not on this path: the replica's well follows C2 through its own follower, and the domain's driver only follows the replica's well through the domain filter.

The first completion before the kill clears the flag, so the rest of the approach runs on the base current alone, from an error of at most 35 ns. Settling to within 1 ns takes ln(35) / beta, about 47 cycles at tt, and the whole lock about 74 cycles after EN, inside the 150-cycle row and the 80-cycle stretch row.

C1 was first 10 pF (beta 0.045 at tt). The loop bench at tt then locked 91 cycles after EN, with a spread of 1.38 ns over its last 20 cycles, and under the square wave the well was still moving by 0.2 mV/us 20 us after the noise started. With C1 at 5 pF the loop bench at tt locks 63 cycles after EN, with a spread of 0.22 ns.

## Ripple under the supply square wave

At tt the replica's delay halves from VDDL 0.525 V to 0.575 V, so the 50 mV square wave gives errors of about +45 ns and -35 ns in alternate half periods, two or three beat cycles each. With the boost off after acquisition, one cycle moves C1 by I e / C1 (at 1 MHz C2 is isolated by the series resistor), 12.6 mV for 45 ns, so C1 carries a triangle of about 30 mV peak-to-peak. The filter's series resistor and C2 pass 0.28 of it at 1 MHz, the replica's follower passes it to PWR, and the domain filter (97 kHz) passes 0.10 of that to the driver's input, about 0.8 mV on the domain's well. The square wave on VDDL also couples into the domain's well through its 2 pF, about 1.9 mV peak-to-peak, which no driver removes. The predicted ripple is therefore about 2.7 mV at tt, under the 4 mV row and above the 2 mV stretch.

The delay is convex in VDDL, so the square wave also moves the mean of the error, and the loop moves the well's mean to cancel it. This shift settles with the loop's time constant of about 13 cycles and is printed beside the ripple as shift_mv. The ripple window opens 3 us after the noise starts, and the drift inside the window is printed as drift_mv.

## The replica's own kick

Each launch and kill couples charge from the chain into PWR, 2.15 mV peak-to-peak in the first cut where PWR was the domain's well. PWR now has its own follower and 10 pF decoupling, and the domain's well is driven from PWR through the domain filter, which passes 2% of a 5 MHz component, so the kick reaches the domain's well at well under 0.1 mV. The replica-well follower's offset moves PWR against C1, which the loop removes, and only the driver's offset moves the domain's well against PWR (3 sigma 2.55 mV, design note on the driver offset).
