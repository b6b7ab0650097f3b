globodybias replica, shifters, detector and pump over the well range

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

* Run near the lock of each process: code 0 at ss and 15 at ff, which put the zero-charge well inside
* the steps at ss_cold and ff_hot. The corner is known here only by its VDDL.
.param code={vddl < 0.535 ? 0 : (vddl > 0.565 ? 15 : 8)}

* eight well steps of 60 mV from 0 to 0.42 V
.param wfirst=0 wstep=0.06 steps=8
.include replica_steps.inc

.control
.include replica_measure.inc
.endc
.end
