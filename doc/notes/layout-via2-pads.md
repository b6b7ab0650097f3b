# Via2 without its metal 2 overlap

The long metal 2 wires between the input row, the tracks and the mirror row were narrowed from 0.28 um to 0.14 um to cut their capacitance to the shields. Where a via2 had relied on the wide wire for its metal 2, Magic reported 64 "Metal2 overlap of via2 < 0.045um in one direction (via2.4a - via2.4)" errors, all at the jog and riser vias of the mirror row. Every via2 is now drawn by one procedure that paints its own 0.28 by 0.37 um metal 2 pad and its metal 3 pad, so a via no longer depends on the width of the wire it sits on.

Narrowing the wires took about 0.9 fF off each shifted node and 0.45 ns off the extracted falling delay at ss_cold.
