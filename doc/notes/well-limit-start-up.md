# Well-limit reference start-up

## False state near zero current

The reference is a current-mode bandgap: three equal PMOS sources driven by one amplifier feed a diode with its resistor, 24 diodes behind the PTAT resistor with their resistor, and the output resistor. Below the diodes' turn-on both core nodes sit on equal resistors, so they stay equal at any current and the amplifier's offset alone decides whether the current rises. In a 30-seed run of the operating point at tt (by hand) one sample settled with the reference at 160 mV instead of about 395 mV, and a sizing with degenerated sources did so at nominal tt (131.6 mV).

The first start-up circuit made it worse. Its sense copy had no degeneration, so it carried more than its share, released the start-up early, and left the core in that region. At ss_cold a 1 us supply ramp left the reference near 88 mV for more than 10 us, because the amplifier's nfet_01v8_lvt inputs at 0.24 V left its tail with 3 mV.

## Fix

The diode-voltage resistor on the 24-diode side is 5% shorter (4 x 570 um against 4 x 600 um). Below the diodes' turn-on that node then sits 5% under the other, and the amplifier raises the current at any level where it works. The sense copy is a quarter-scale core source with four times the degeneration, so it tracks the core, and it releases the start-up only above a core current of about 0.35 uA, where the diodes already conduct and the amplifier works. While the start-up is active, a pfet_01v8_lvt pulls the mirror's gate line down to about one threshold above VSS instead of injecting into one core node.

The well-limit bench ramps VDDA from 0 V in 1 us and finds the reference within 1% after 7.0 us at tt, 9.3 us at ss_cold and 7.1 us at ff_hot (9.5 us at most over the crossings). It overshoots to about 0.46 to 0.55 V on the way while the start-up releases, while EN is still low. A 30-seed run of the bench at tt started every sample (6.6 to 7.6 us), and hand runs with 100 us and 1 ms ramps at every corner and crossing, and with a 1 ms ramp over 30 seeds at tt, settled at 384 to 395 mV.

## Core loop stability

The amplifier and the core form a feedback loop. A loop break with an inductor at the gate line hid the gates' capacitance from the amplifier and showed a loop without margin, so the loop gain was taken by Middlebrook's double injection at the gate line, which was checked against the well driver's inductor bench (64.07 against 64.12 degrees at tt, 0.40 V). The core loop had 53 to 63 degrees at the corners, and a 0.8 pF MIM from the gate line to VDDA raised it to 67.5 to 72 degrees at the corners and crossings, at a unity-gain frequency of 72 to 91 kHz. This run is by hand and not in the bench, whose start-up transient shows the settling.
