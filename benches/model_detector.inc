* detector, pump and well limit from timed REF, FB and KILL edges, for the model's pump
* The bench sets vref, vfb, vkill, vpump_force and vacquire_source cycle by cycle.

* supplies
vdda_source VDDA 0 {vdd}

* 1 uA bias with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg
xbias IBIAS NBIAS PBIAS VDDA 0 bias

* edges through 1 kohm into the clock loads that the control and its dummy present
rref ref_source REF 1k
rfb fb_source FB 1k
rkill kill_source KILL 1k
xref_load REF VDDA 0 control_clock_load
xref_load2 REF VDDA 0 control_clock_load
xfb_load FB VDDA 0 control_clock_load
xfb_load2 FB VDDA 0 control_clock_load

* detector running from the start
vhigh high_source 0 {vdd}
rrun high_source RUN 10k
racquire acquire_source ACQUIRE 1k

* detector, pump and limit, with the pump's output held cycle by cycle
xdetector REF FB KILL RUN UP UPB DN DNB VDDA 0 phase_detector
xpump UP UPB DN DNB UPOK ACQUIRE C1 NBIAS PBIAS VDDA 0 charge_pump
xlimit C1 UPOK NBIAS PBIAS VDDA 0 well_limit
vpump_sense pump_out C1 0

.option klu
.save v(VDDA) v(REF) v(FB) v(UP) v(DN) v(C1) i(vpump_sense)
