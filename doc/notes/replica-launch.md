# Replica launch through the evaluate enable

The first version made EV from the ramp through a chain of four inverters, so the rising edge of EV followed CKL by 39 ns at tt, 27 C, 0.55 V. Two of those edges were NMOS pull-downs into the large EV gate load, so the offset would not have tracked the well. EV is now a NAND of NCK and KILL. Its PMOS on NCK lifts EV on the same clock-buffer edge that lifts CKL, which leaves 2 to 3 ns between CKL and EV at tt.

EV has since moved to a latch that the launch PMOS on NCK sets and a VDDA kill pulse clears, so the NAND is gone. The note on the kill delay describes it.
