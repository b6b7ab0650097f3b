* globodybias with its models, for runs by hand

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/control/control.spice
.include ../cells/replica.spice
.include ../cells/level_shifter.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/well_limit.spice
.include ../cells/loop_filter.spice
.include ../cells/well_driver.spice
.include ../cells/bias.spice
.include ../cells/globodybias.spice
.param vdd=1.8 vddl=0.55
