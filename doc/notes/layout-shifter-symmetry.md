# Matching the two shifters' wiring

The delay-match row compares the falling delays of the two shifters for identical input edges on the extracted netlist, so it sees only differences in wiring capacitance. In a hand-run copy of the bench at ss_cold with 1 fF added inside the schematic cell, the falling delay moved by 0.30 ns for REF_SHIFTED and by 0.08 to 0.11 ns for REF_MIRROR, REF_GATE or REF_SHIFTED_B, against a row of 0.5 ns.

## First routing

The first routing that was simulated drew the mirror row, the buffers and their wires as mirror images, and the input row as mirror images too, with each finger's drain facing the centre of the row. The four drain tracks in metal 3 lay between two grounded shields, and the mirror row's wires reached them outside the input row. An earlier version, whose mirror-row wires dropped between the input row's drain wires and whose tracks had no shields, was only extracted, and it showed the same three differences, two of them larger. The extraction gave REF_SHIFTED 12.25 fF of wiring against 10.43 fF on FB_SHIFTED, and the delay difference was 0.454 ns at ss_cold, 0.153 ns at tt and 0.073 ns at ff_hot. The largest differences in the netlist, and the drawing behind each, were these.

| Term | REF_SHIFTED | FB_SHIFTED's twin | Cause |
|---|---|---|---|
| to VSS | 5.42 fF | 4.35 fF | The two centre fingers are both D, so their drains faced each other, while every other drain faced a grounded source. |
| to the other shifter's mirror node | 0.56 fF | 0.22 fF | In the order A B C D D C B A, a B drain wire has an A and a C wire beside it, and a D wire has a C wire and its twin. |
| to the other shifter's input | 0.44 fF | 0.08 fF | A B drain wire ran beside the next finger's MUX gate wire. |

## Fix

Every input finger now has its drain on its right, so each drain faces the next finger's source, and the row is offset by 0.21 um so that the gaps between fingers fall on a 1.4 um grid about the centre. A grounded metal 2 shield runs in each gap, between a drain wire and the next finger's gate wire, from the finger up to the top of the drain tracks. Every finger then has the same neighbours whichever net it serves. The mirror row's two wires per side moved out to 6.0 and 6.7 um from the centre to clear the shields, and a third track shield now separates the REF tracks from the FB tracks. Each drain track so has a VSS shield on one side and its own shifter's other track on the other, and no REF track runs beside an FB track, which also removed 1.4 fF of coupling between REF_MIRROR and FB_MIRROR. With these changes the wiring differs by 0.05 fF on the shifted nodes and 0.01 fF on the mirror nodes, and the delay difference is 0.0165 ns at ss_cold, 0.0055 ns at tt and 0.0025 ns at ff_hot.

Removing the metal 2 shields again lowered the extracted delay by only 0.23 ns at ss_cold but raised the difference to 0.057 ns, so they stay.

## Cost

The shields and the long tracks load the shifters' inner nodes. The extracted falling delay is 13.8 ns at ss_cold, 4.19 ns at tt and 1.75 ns at ff_hot, against 5.9, 2.0 and 0.99 ns for the schematic in the same bench. The shifted node carries 13.2 fF of wiring, of which about 8 fF is to VSS. The buffer input runs about 12 um from the track up to the buffer rows, past the mirror row; buffers beside the channel would shorten that wire, and the delay would follow.
