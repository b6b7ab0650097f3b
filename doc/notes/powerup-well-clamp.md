# Well at power-up

With EN low, BCLK stopped and the supplies ramping from 0 V in 1 us, the well rose to 280 mV at tt (power-up bench), although C1 stayed below 5 mV. The well driver's output source turns on as VDDA rises while its first stage is not yet biased, and it pulls VPW up before the follower takes control.

The loop filter now holds VPW at 0 V with an nfet_01v8 (W 2 um, L 0.5 um) gated by RUN_N, beside the two switches on C1 and C2. It overpowers the driver's 14 uA pull-up, and the well now peaks at 16.8 mV, mostly the supply ramp coupled through the well model's 2 pF to VDDL.
