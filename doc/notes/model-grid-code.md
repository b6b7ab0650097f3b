# Model grid at a code that the kill hides

The model bench first forced the replica's well over the grid of temperatures and VDDL ends at code 8, wells 0 to 0.42 V in steps of 70 mV. At tt, 0 C, 0.52 V only two of seven steps completed: below about 0.32 V the replica's delay passes the kill window (about 140 ns at tt) and the step reads the kill, not a delay. At ss, 0 C, the trimmed die locks at code 0, where code 8 is killed at every well that the model needs, so no fit at code 8 could reach the corner's lock.

The grid now runs at a code two away from the trim's code (code 10 at tt, 2 at ss_cold, 13 at ff_hot), in six steps of 40 mV centred on the expected lock at each grid point, from the trim's readings and the measured trends of 3 mV a degree and 3.5 mV a millivolt of VDDL. Every grid run of the model bench at the three corners then completed six steps, and the run at the trim's code, which the model is compared with, is not in the fit.
