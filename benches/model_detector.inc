* detector, pump, well limit and lock timer from timed REF, FB and KILL edges, for the model's pump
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
xlock_timer UP DN LONG NBIAS VDDA 0 lock_timer

.option klu
.save v(VDDA) v(REF) v(FB) v(UP) v(DN) v(LONG) v(C1) i(vpump_sense)

* A second detector and pump charge the loop filter from 0 V with FB 40 ns late in every cycle and the boost
* on, so the charge per cycle against C1 shows the pump's low end as the acquisition meets it. The bench sets
* vref_ramp and vfb_ramp.
vbias_ramp_supply bias_ramp_supply 0 {vdd}
ibias_ramp bias_ramp_supply IBIAS_RAMP 1u
rbias_ramp bias_ramp_supply IBIAS_RAMP 100meg
xbias_ramp IBIAS_RAMP NBIAS_RAMP PBIAS_RAMP VDDA 0 bias
rref_ramp ref_ramp_source REF_RAMP 1k
rfb_ramp fb_ramp_source FB_RAMP 1k
xref_ramp_load REF_RAMP VDDA 0 control_clock_load
xref_ramp_load2 REF_RAMP VDDA 0 control_clock_load
xfb_ramp_load FB_RAMP VDDA 0 control_clock_load
xfb_ramp_load2 FB_RAMP VDDA 0 control_clock_load
rkill_ramp KILL_RAMP 0 10k
rupok_ramp high_source UPOK_RAMP 10k
racquire_ramp high_source ACQUIRE_RAMP 10k
rhold_ramp HOLD_RAMP 0 10k
xdetector_ramp REF_RAMP FB_RAMP KILL_RAMP RUN UP_RAMP UPB_RAMP DN_RAMP DNB_RAMP VDDA 0 phase_detector
xpump_ramp UP_RAMP UPB_RAMP DN_RAMP DNB_RAMP UPOK_RAMP ACQUIRE_RAMP RAMP_OUT NBIAS_RAMP PBIAS_RAMP VDDA 0 charge_pump
vramp_sense RAMP_OUT C1_RAMP 0
xfilter_ramp C1_RAMP C2_RAMP HOLD_RAMP 0 loop_filter
.ic v(C1_RAMP)=0 v(C2_RAMP)=0
.save v(C1_RAMP) i(vramp_sense)

