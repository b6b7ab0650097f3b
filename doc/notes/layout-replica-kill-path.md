# Kill path slowed by its wiring

## Failure

In the first drawing the kill path's devices sat in two groups far apart, the NMOS below the spine and the PMOS about 90 um above them, joined through the long lines beside the spine. RAMP carried 32.7 fF of wiring and WIDTH 35.2 fF, against a ramp capacitor of about 13 fF, and the kill came about 90 ns after CKL fell at tt instead of 47 ns. Its pulse then overlapped the next launch, EV never fell inside the bench's window and no figure came out.

Once the kill path was drawn as one block, the kill still came 20 ns late. NBIAS ran beside REF, took 15.7 fF from it, and fell from 0.64 to 0.31 V at every falling REF edge. The ramp's current source was off until NBIAS recovered about 25 ns later, so the ramp stood still for the first 20 ns.

## Fix

The kill path is one block below the spine, one device to a row in signal order, the NMOS and PMOS side by side left of its own lines, 1 um apart, with the ramp and width capacitors beside their rows. NBIAS now runs between VSS and VDDA, and MUX, which took 16 fF from MUX_N, between VDDA and VDDL.

## What remains

The extracted kill delay (replica cell bench, REF 14 ns behind BCLK) is 67.5 ns at tt, 76.0 ns at ss_cold and 64.9 ns at ff_hot, against 47.3 ns at tt for the schematic in the same bench. Removing the extracted capacitors of REFB, RAMP, RAMP_TAIL, SENSE, WIDTH, WIDTH_TAIL, PULSE_STACK and KILL_B alone brings tt back to 47.8 ns, so the rest of the 20 ns is the wiring of those nodes (RAMP 9.9 fF, SENSE 11.9 fF, WIDTH 13.0 fF, KILL_B 11.8 fF). The macro's kill_delay row (30 to 65 ns) was set on the schematic and is not met by these figures; the kill path needs retuning on the extracted netlist.
