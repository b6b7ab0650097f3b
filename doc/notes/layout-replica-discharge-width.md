# Discharge devices grown into the guard ring

The discharge device of each stage was made 1.18 times wider to win back the delay that the drawn wiring added, with the number of fingers unchanged. With the new widths in cells/replica.spice the script ran without an error, but DRC found licon, li, mcon and poly spacing errors near (19.6, 114.0) um. LVS found 93 nets in the layout against 94 in the schematic, with PWR carrying an extra discharge gate, and listed TAP0 to TAP9 as unmatched.

Every discharge device was centred 3.1 um from its band's centre line, whatever its width. Stage 12 has a single 5.04 um finger (4.27 um before), so its upper gate contacts came to 5.895 um from the centre line. That is on top of the band's PWR guard ring, whose tap runs 6.15 um out. The gate of stage 12, TAP6, was shorted to PWR. The extracted netlist showed the 5.04 um device with its gate on PWR.

Each discharge device now hangs from the guard ring. Its upper gate contacts sit 0.55 um inside the ring's centre line, just clear of the ring's p+ implant, and its centre follows from its finger width. A wider device grows toward the band's centre line, where it faces the mirrored row's device of the next stage. Those two devices' lower gate contacts need 0.54 um between centres (a 0.33 um poly pad each and 0.21 um of poly spacing), and the script stops with an error naming the two stages when they would come closer. Stages 12 and 13 are the closest pair at 0.65 um. A trial with stage 12 at 5.15 um, which leaves exactly 0.54 um, passed DRC and LVS, and one at 5.20 um stopped with the error.

The band, the rows and the area are unchanged. `signoff run signoff/replica.toml -j 2 --only drc,lvs` passes DRC in both decks and LVS, with replica.area_um2 at 24929.
