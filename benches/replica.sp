globodybias replica, shifters, detector and pump near the typical lock, for mismatch

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/replica.spice
.include ../cells/shifter_pair.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/domain_filter.spice
.include ../cells/well_driver.spice
.include ../cells/bias.spice
.include ../cells/globodybias.spice
.param vdd=1.8 vddl=0.55

* three well steps of 40 mV about the typical lock at 0.20 V, five sigmas of mismatch each way
.param code=8 wfirst=0.16 wstep=0.04 steps=3
.include replica_steps.inc

.control
.include replica_measure.inc
.endc
.end
