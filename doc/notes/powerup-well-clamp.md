# Well at power-up

With EN low, BCLK stopped and the supplies ramping from 0 V in 1 us, the well rose to 280 mV at tt in the first cut (power-up bench), although C1 stayed below 5 mV. The well driver's output source turns on as VDDA rises while its first stage is not yet biased, and it pulls VPW up before the follower takes control.

A clamp of W 2 um, L 0.5 um on VPW, gated by RUN_N in the loop filter, brought the peak down to 16.8 mV at tt, 26.8 mV at ff_hot and 8.9 mV at ss_cold. It loses to the 14 uA source by its on-resistance of about 1.2 kohm, and in the block-level deck below the same clamp held VPW near 16 mV at ff_hot through the whole 10 us.

The clamp now sits in the well driver (nfet_01v8 W 10 um, L 0.15 um from OUT to VSS, gated by HOLD), and the replica-well follower has its own (W 2 um, L 0.15 um on PWR). A block-level deck with the driver, domain filter, follower, loop filter and bias, HOLD from a kit inverter on VDDA with its input at 0 V, both supplies ramping from 0 V in 1 us and the well model on VPW, was run by hand for 11 us at each corner and crossing. The highest values are in the table.

| Corner | VPW (mV) | Well node (mV) | PWR (mV) |
|---|---|---|---|
| tt | 5.05 | 5.17 | 1.54 |
| ss_cold | 6.23 | 6.30 | 1.57 |
| ff_hot | 3.79 | 3.95 | 1.57 |
| ss, 0 C, 1.62 V, low R and C | 6.23 | 6.30 | 1.57 |
| ff, 70 C, 1.62 V | 4.05 | 4.22 | 1.66 |
| ff, 70 C, 1.98 V, high R and C | 3.79 | 3.95 | 1.56 |

The peak now comes before HOLD is up, while VDDA is below about 0.9 V and the 2 pF of the well model couples the VDDL ramp into the 100 pF node. Once HOLD is high the well settles at 1.2 mV.
