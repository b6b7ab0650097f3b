# Well-limit comparator speed

## Cause

The comparator gates UP continuously, so its delay sets how far C1 passes the trip point while the pump runs. The first version put C1 on the mirror-diode side of the pair so that its gain stage drove UPOK without an inverter. The mirror pole and a gain device of W 4 um, L 16 um then slowed the response, and with C1 rising at 0.1 V/us, the boosted pump's slew, UPOK fell 43 mV past the trip point. At 2 mV/us it fell 10 mV late.

## Fix

C1 drives the pair's output side, the reference sits on the diode side, the gain device is W 1 um, L 1 um, and an inverter drives UPOK. The tail is 0.75 uA and the gain stage 0.25 uA, which keeps the limit and its reference at 3.19 uA at tt.

In the well-limit bench UPOK now falls 8 to 18 mV past the trip point at 0.1 V/us (fast_trip_mv 401 to 409 mV over the corners and crossings), and about 0.5 mV late at 0.5 mV/us. The comparator has no positive feedback. Its hysteresis reads 0.58 to 0.72 mV at 0.5 mV/us in a 30-seed run, which is the delay at that slope, and zero in a DC sweep at tt (trip and release both 390.09 mV).
