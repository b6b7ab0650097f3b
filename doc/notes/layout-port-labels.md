# Port labels off their metal

`signoff extract signoff/shifter_pair.toml shifter_pair` stopped twice with "the port FB has no label on a drawn shape of the top cell", and once for REF as well. In both cases the Magic log of `make layout` said `Moving label "FB" from metal2 to space`, because the label point lay on no metal 2.

The first time, the FB label took the mirror of the REF output wire as 0.22 - x instead of -(x + 0.22), which put it 0.44 um beside the wire. The second time, the loop that places the VSS strap vias reused the variable that holds the mirror row's height, so both output labels landed above the cell's top edge. The label is now placed from the same expression as the mirrored wire, and the via loop has a variable of its own. The build log is worth a look for "Moving label" after any change near the ports.
