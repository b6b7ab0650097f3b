* replica, shifters, detector and pump with the replica's well forced in steps

* supplies
vdda_source VDDA 0 {vdd}
vddl_source VDDL 0 {vddl}

* beat clock, 5 MHz, through a 1 kohm source
vclock clock_source 0 PULSE(0 {vddl} 10n 2n 2n 98n 200n)
rclock clock_source BCLK 1k

* code on the pins and their complements from kit inverters, as the control makes them
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}
vtrim0 trim0_source 0 {vdd * bit0}
vtrim1 trim1_source 0 {vdd * bit1}
vtrim2 trim2_source 0 {vdd * bit2}
vtrim3 trim3_source 0 {vdd * bit3}
rtrim0 trim0_source TRIM0 10k
rtrim1 trim1_source TRIM1 10k
rtrim2 trim2_source TRIM2 10k
rtrim3 trim3_source TRIM3 10k
xtrim0 TRIM0 0 0 VDDA VDDA TRIM0_N sky130_fd_sc_hd__clkinv_1
xtrim1 TRIM1 0 0 VDDA VDDA TRIM1_N sky130_fd_sc_hd__clkinv_1
xtrim2 TRIM2 0 0 VDDA VDDA TRIM2_N sky130_fd_sc_hd__clkinv_1
xtrim3 TRIM3 0 0 VDDA VDDA TRIM3_N sky130_fd_sc_hd__clkinv_1

* detector running, pump boost off as after acquisition, limit open
vhigh high_source 0 {vdd}
rrun high_source RUN 10k
racquire ACQUIRE 0 10k
rupok high_source UPOK 10k

* 1 uA bias with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg

* Force the replica's well and the pump output together, one step a cycle after a first cycle. Each step
* changes 12 ns before a launch, after the detector's pulses and the kill, so every cycle is clean. The well
* is forced through 200 ohm onto a decoupling capacitor like the follower's, so the replica's kick stays.
vwell_force well_source 0 PWL(0 {wfirst}
+ 398n {wfirst} 401n {wfirst + wstep} 598n {wfirst + wstep} 601n {wfirst + 2*wstep}
+ 798n {wfirst + 2*wstep} 801n {wfirst + 3*wstep} 998n {wfirst + 3*wstep} 1001n {wfirst + 4*wstep}
+ 1198n {wfirst + 4*wstep} 1201n {wfirst + 5*wstep} 1398n {wfirst + 5*wstep} 1401n {wfirst + 6*wstep}
+ 1598n {wfirst + 6*wstep} 1601n {wfirst + 7*wstep})
rwell_force well_source PWR 200
xwell_decoupling PWR 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vpump_force pump_out 0 PWL(0 {wfirst}
+ 398n {wfirst} 401n {wfirst + wstep} 598n {wfirst + wstep} 601n {wfirst + 2*wstep}
+ 798n {wfirst + 2*wstep} 801n {wfirst + 3*wstep} 998n {wfirst + 3*wstep} 1001n {wfirst + 4*wstep}
+ 1198n {wfirst + 4*wstep} 1201n {wfirst + 5*wstep} 1398n {wfirst + 5*wstep} 1401n {wfirst + 6*wstep}
+ 1598n {wfirst + 6*wstep} 1601n {wfirst + 7*wstep})
vpump_sense pump_out C1 0

* macro blocks on the loop's path
xbias IBIAS NBIAS PBIAS VDDA 0 bias
xreplica BCLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N CKL CKL_N MUX MUX_N REF KILL NBIAS
+ VDDL VDDA 0 PWR replica
xshifters CKL CKL_N MUX MUX_N REF FB VDDA 0 shifter_pair
xref_load REF VDDA 0 control_clock_load
xref_load2 REF VDDA 0 control_clock_load
xfb_load FB VDDA 0 control_clock_load
xfb_load2 FB VDDA 0 control_clock_load
xdetector REF FB KILL RUN UP UPB DN DNB VDDA 0 phase_detector
xpump UP UPB DN DNB UPOK ACQUIRE C1 NBIAS PBIAS VDDA 0 charge_pump

* domain path, fed from its own source so that an operating point can read the driver's offset at any well
vdomain domain_source 0 0.2
xdomain_filter domain_source DRIVE 0 domain_filter
rhold HOLD 0 10k
xdriver DRIVE VPW VPW HOLD PBIAS NBIAS VDDA 0 well_driver
rwell VPW WELL 500
cwell WELL 0 100p
cwell_logic WELL VDDL 2p

.option klu
.save v(VDDL) v(VDDA) v(CKL) v(MUX) v(REF) v(FB) v(KILL) i(vpump_sense) v(PWR) v(WELL)
.csparam wfirst={wfirst}
.csparam wstep={wstep}
.csparam steps={steps}
.csparam code={code}
