# Charge pump

The pump steers a 1.4 µA down current and a matched up current either into OUT or into a dummy node that a follower holds at V(OUT). A copy of the down branch has its drain regulated to V(OUT), and its current sets the up source through a PMOS mirror, so the up current follows the down current also where the down source leaves saturation near 0.05 V. Both up switches work as source followers from a gate at 0 V, so the up tail stays put whichever way it steers. UPOK opens an NMOS between the up switch and OUT. A timer that runs while UP or DN is high and ACQUIRE is high adds 1 µA to the up or down tail after about 14 ns. The cell has 36 MOSFETs against 54 in the first cut.

The base current is 1.4 µA where the down source is saturated, at 0.40 V. At 0.05 V the down source is in triode and both currents fall to 0.83 to 0.93 µA over the corners, and the down boost to about 0.53 µA. The loop's gain per cycle is lower there by the same ratio.

| Figure (detector bench) | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset at 0.05 V | 0.05 ns | 0.22 ns | 0.02 ns |
| offset at 0.40 V | 0.06 ns | 0.21 ns | 0.03 ns |
| up against down current at 0.05 V | 0.26% | 0.64% | 1.17% |
| up against down current at 0.40 V | 0.32% | 0.30% | 0.84% |
| boost, up and down, from the pulse's start | 14.9 and 13.6 ns | 17.8 and 16.4 ns | 13.8 and 12.3 ns |
| idle supply current at 0.05 and 0.40 V | 2.8 and 3.8 µA | 2.8 and 3.7 µA | 2.7 and 3.7 µA |

## Boost node leaking into OUT

The first boost path stacked a PBIAS source, a switch on UPB and a switch on the timer. Between pulses the node between the two switches floated, and the UPB edge lifted it to 2.07 V, above VDDA, so the timer switch leaked about 4 nA into OUT for 100 ns after every UP pulse. That added about 0.1 fC a cycle, half of the net charge at zero skew at tt and 0.05 V. The boost sources now feed the base sources' tails through one switch each, so the base switches steer them and no node floats at lock. The remaining boost switches use L = 0.5 µm, which leaks 0.02 pA with 1.9 V across at ff_hot against 2 nA at L = 0.15 µm.

## Regulator offset near 0.05 V

With the copy's cascode at W 8 µm the regulator's output sat 80 mV below its mirror node at 0.05 V, and the copy's drain settled 0.8 mV above OUT. The down source is in triode there, where a millivolt moves its current by about 2%, and the up current came out 1.8% high at tt and 3.4% at ff_hot in a static run with both outputs held. A W 2 µm cascode puts the regulator's output at its mirror node's level at 0.05 V, which leaves the copy's drain within 0.2 mV of OUT at every corner. At 0.40 V the copy's drain sits 3.8 mV below OUT, which changes nothing there because the down source is saturated.

## Up mirror drain voltage

The up source's drain sits at the up switch's gate-source voltage above 0 V, while the diode's drain sits one gate-source voltage below VDDA. With W 4 µm, L 2 µm the difference raised the up current by 5.3% at ff_hot in a mirror probe with 0.65 V on the output. L = 8 µm, W 8 µm leaves the currents within 1.2% at every corner and cuts the mirror's threshold mismatch from 3.9 to 1.4 mV a sigma.

## Timer stuck on with ACQUIRE low

With DN held high and ACQUIRE low, the timer node is cut off from both its reset and its discharge. A static run found it low there, with the boost on at ss_cold. A stopped clock held high leaves DN high in the same way, so leakage would turn the boost on while ACQUIRE is low. A PMOS on ACQUIRE now holds the timer reset.

## Down switch through one more inverter

The up charge runs from UP's rising edge to UPB's rising edge, one inverter later than UP's falling edge. An inverter in the pump that drove the down switch from DNB was tried to give DN the same lag. The offset rose to 0.15 to 0.34 ns over the corners, against 0.02 to 0.20 ns without it, and the inverter was removed.

## Follower near 0.05 V

Near 0.05 V the down source loads the dummy node with tens of kilohms, so the follower's loop gain stays at about -10 dB at every frequency and it has no crossover. The node settles at V(OUT) by itself there, within 3.8 to 4.7 mV, because the down source sinks exactly the copied up current only at V(OUT). At 0.40 V the follower's loop gain is 24 dB with a phase margin of 90 degrees. Both amplifiers' loops are opened in the pump amplifier bench.
