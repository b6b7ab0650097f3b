# Replica well range at the process and temperature ends

The trim centres each die at 0.20 V at 27 C and 0.55 V, so what decides the well range is the ratio of the delay at a supply and temperature end to the delay at the trim point, on the same code. A trimmed ff die at 70 C and 0.58 V locks at or above 0.05 V only if d(ff, 70 C, 0.58 V, 0.05 V) / d(ff, 27 C, 0.55 V, 0.20 V) is at least 1, and a trimmed ss die at 0 C and 0.52 V locks at or below 0.40 V only if d(ss, 0 C, 0.52 V, 0.40 V) / d(ss, 27 C, 0.55 V, 0.20 V) is at most 1.

## First cut

The first cut's chain (discharge devices at L = 0.15 um in a two-high stack on a shared foot) gave 0.57 for the ff ratio (36.9 ns against 65.2 ns at code 8, 1 MHz) and 1.29 at ss before the VDDL interface was rebuilt. A trimmed ff die at 70 C would have needed a well far below 0 V.

## Attempts on the final chain

Each attempt was run on the whole replica at code 8 at 1 MHz (so that a slow completion is not killed), with the well forced, and the sign-off corner headers (trim_ff is ff, 27 C, 1.8 V, 0.55 V and trim_ss is ss, 27 C, 1.8 V, 0.55 V). The hot ratio at 0 V is what the delay row needs at the well's floor (at least 0.96 for a 4% error).

| Attempt | Hot ratio, 0.05 V | Hot ratio, 0 V | Cold ratio, 0.40 V | Slope at tt (1/V) | d at tt, 0.20 V |
|---|---|---|---|---|---|
| Discharge at L = 1 um, shared foot (the replica as built) | 0.856 | 1.045 | 0.974 | 4.12 | 99.7 ns |
| The same without the shared foot beyond the first stage | 0.849 | 1.050 | 0.970 | 4.40 | 87.6 ns |
| A 0.42/2 um keeper on each dynamic node, against the discharge | 0.887 | 1.112 | 0.963 | 4.26 | 104.0 ns |
| Output inverters 1.5 times wider (a smaller PMOS share of the delay) | 0.883 | 1.087 | 0.952 | 4.23 | 132.0 ns |

The long channel did most of the work (0.57 to 0.86). The other three attempts moved the hot ratio by at most 0.03 and none reached 1 at 0.05 V. The footless chain was dropped because it needs the precharge to fight the discharge, the keeper because it costs 4% of delay at tt for 0.03 of ratio and adds a fight at ss, 0 C, and the wider output inverters because they add about a third to the delay and the area.

## What it means after trim

From a fine sweep at 1 MHz with the code that the trim picks for each process (code 8 at tt, code 2 at ss, code 13 at ff), the well for a 100 ns delay is 0.199 V at tt, about 0.405 V at ss_cold (extrapolated from 0.35 and 0.40 V) and 0.012 V at ff_hot.

- At ff_hot the loop locks with the well at about 12 mV, so the delay row is met there but the well row (at least 0.05 V) is out of reach. The ratio at 0.05 V would have to rise from 0.89 to 1, which needs the chain's delay to fall less with temperature and supply than the body bias can add back over 0.15 V of well. The long channel is already in deep weak inversion, where the supply's share (DIBL) and the threshold's temperature slope are smallest, and the fixed parts of the delay (launch, output inverters, mux) hold the rest.
- At ss_cold the lock sits at about 0.40 V, on the well limit (trip point 390 mV). The loop then rests clipped at the limit with the delay a few percent long, inside the delay row, and the well row holds because the limit holds the well below 0.40 V.

## On the drawn replica

The drawn wiring widened the span. With the extracted replica and the fixed 0.20 V target, the trim bench chose code 1 for the ss die, which then needed about 0.402 V at ss_cold and rested at the limit with the delay 4.26% long, and code 13 for the ff die, which needed a well just below 0 V at ff_hot. The trim's target now follows the step per code (architecture note, trim target): the ss die takes code 0 and locks at 374 mV at ss_cold with a delay error of 0.34%, and the ff die takes code 15 and locks with the domain's well at 57.8 mV at ff_hot and a delay error of 0.76% (trim bench). Forced-well runs of the same replica put its zero-charge well at about 35 mV there, so the margin above the row's 0.05 V rests on the closed loop's own offsets and is small.
