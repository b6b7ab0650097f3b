# Replica well range at the process and temperature ends

The replica at code 8 was run at 1 MHz (so that a slow completion is not killed) with the well forced to 0.05, 0.20 and 0.40 V. The well for a 100 ns delay is interpolated in the logarithm of the delay between the two bracketing points, or extrapolated from the nearest two where no point brackets it.

| Process, temperature, VDDL | d at 0.05 V | d at 0.20 V | d at 0.40 V | Well for 100 ns |
|---|---|---|---|---|
| tt, 27 C, 0.55 V | 184 ns | 100.0 ns | 58.5 ns | 0.200 V |
| ff, 27 C, 0.55 V | 98.1 ns | 65.2 ns | 34.0 ns | about 0.043 V |
| ff, 70 C, 0.58 V | 36.9 ns | 29.1 ns | 20.1 ns | below 0 V (extrapolated near −0.57 V) |
| ss, 27 C, 0.55 V | 457 ns | 249 ns | 93.8 ns | 0.387 V |
| ss, 0 C, 0.52 V | not measured | not measured | 193 ns | above 0.40 V (about 0.53 V extrapolated) |

At ss, 0 C, 0.52 V the well points at 0.05 and 0.20 V gave no completion within the run, so only the 0.40 V point exists.

## What it means after trim

The trim centres each die at 0.20 V at 27 C and 0.55 V, so what matters is the ratio of the delay at the supply and temperature end to the delay at the trim point, on the same code.

- At ss, d(27 C, 0.55 V, 0.20 V) over d(0 C, 0.52 V, 0.40 V) is 249/193 = 1.29. Because this is above 1, a trimmed ss die at 0 C and 0.52 V locks below 0.40 V, so ss_cold has room.
- At ff, d(70 C, 0.58 V, 0.05 V) over d(27 C, 0.55 V, 0.20 V) is 36.9/65.2 = 0.57. A ratio of at least 1 is needed, so a trimmed ff die at 70 C and 0.58 V would need a well far below 0 V. The well_after_trim row at ff_hot is out of reach with this chain.

The ratio of 0.57 matches the two-high stack estimate in the design review. The shared foot puts every discharge in a two-high stack, and the delay slope against the well flattens to about 1.6/V at ff, 70 C (4.7/V at tt, 27 C), partly because the fixed parts of the delay (launch, mux, output inverters) weigh more when the chain is fast. Attempts that remain to be recorded are a footless chain with the foot kept on the first stage only, a keeper ratioed against the discharge, and a smaller PMOS share. None of them is expected to close a factor of 1.75.
