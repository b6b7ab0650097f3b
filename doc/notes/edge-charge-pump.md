# Charge pump current match near 0.05 V

## Regulator out of range

The copy of the down branch has its drain held at V(OUT) by a regulating amplifier, so that the up current follows the down sink where it is squeezed near 0.05 V. With a 4 µm copy cascode and an L = 1 µm input pair, the regulator's output could not rise far enough above V(OUT), and its gain was about 10. The copy's drain sat 15 mV above OUT at 0.05 V, and the up current was 16% above the down current at tt. The cascode is now 16 µm wide (lower gate voltage), the input pair is L = 2 µm, and the load sits near the regulated gate voltage. The copy's drain is now within 4 mV of OUT at 0.05 V, and the mismatch at tt is 4.0%.

## Remaining offset at 0.05 V

At vwell 0.05 V, the detector testbench still reads 0.72 ns at ss, 0 C and 1.10 ns at ff, 70 C, against 0.5 ns. The net charge at zero skew is positive at every corner (0.4 to 1.0 fC). Known contributors are the up current at ff, 70 C (13.6% above the down current), and the dummy follower, whose output sits about 25 mV above OUT at 0.05 V because its NMOS load is in triode there, so the down switch shares the tail node's charge into OUT at each pulse. The next steps are a follower whose output stage keeps its gain near 0 V, and the regulator checked at ff, 70 C.
