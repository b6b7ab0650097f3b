# Via cuts lost off the 5 nm grid

The first extraction found the precharge PMOS of stages 6 and 12 with their sources floating. Magic's own database had the via1 on each source column, but the GDS that it wrote had none there. The S bar of a 5.55 um finger sat a quarter of the finger width from its centre, at 132.1975 um, off Magic's 5 nm grid. The pad's edges rounded unevenly onto the grid (its metal 1 came out 0.315 um tall instead of 0.32 um), and Magic wrote the via without a cut. In a test cell a via1 centred at 132.1975 or 3.1975 um lost its cut the same way, and one at 132.185 or 132.2 um kept it.

Every pad, bar and wire now has its centre put on the 5 nm grid before its edges are worked out, and finger widths are drawn on the 10 nm grid, so that half a finger is on the 5 nm grid too. Three discharge fingers are drawn 5 nm wider than half their schematic width for that (3.46, 3.19 and 2.76 um for 3.455, 3.185 and 2.755 um), which LVS takes within its 1%.
