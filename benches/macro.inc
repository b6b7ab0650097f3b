* globodybias with its models, for runs by hand from this folder
* Set PDK_ROOT before you run ngspice, for example PDK_ROOT=/opt/pdk.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/control/control.spice
.include ../cells/replica.spice
.include ../cells/shifter_pair.spice
.include ../cells/phase_detector.spice
.include ../cells/lock_timer.spice
.include ../cells/charge_pump.spice
.include ../cells/well_limit.spice
.include ../cells/loop_filter.spice
.include ../cells/replica_well.spice
.include ../cells/domain_filter.spice
.include ../cells/well_driver.spice
.include ../cells/bias.spice
.include ../cells/globodybias.spice
.param vdd=1.8 vddl=0.55
