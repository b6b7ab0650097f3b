* globodybias top level

.subckt globodybias VDDA VDDL VSS BCLK EN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VPW VPW_REPLICA WELL_TEST

* bias
xbias IBIAS NBIAS PBIAS VDDA VSS bias

* replica path
xreplica BCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ CKLO CKLOB MUXO MUXOB NBIAS REF VDDL VDDA VSS VPW_REPLICA replica

* matched shifters
xshift_ref CKLO CKLOB REF VDDL VDDA VSS level_shifter
xshift_fb MUXO MUXOB FB VDDL VDDA VSS level_shifter

* control logic, clocked by the reference path
xcontrol REF EN RUN RUN_N SEL0 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS control

* The feedback buffer carries the same load as the control clock, so the two paths stay matched.
xclock_dummy FB VDDA VSS control_clock_load

* detector, pump, limit and filter
xdetector REF FB RUN UP UPB DN DNB VDDA VSS phase_detector
xlimit C1 VDDL UPOK NBIAS PBIAS VDDA VSS well_limit
xpump UP UPB DN DNB UPOK C1 NBIAS PBIAS VDDA VSS charge_pump
xfilter C1 C2 VPW RUN_N VSS loop_filter

* well driver as a unity follower
xdriver C2 VPW VPW PBIAS NBIAS VDDA VSS well_driver

* test pad
* About 20 kohm of high-resistance poly keeps a pad short off the well
xtest_resistor VPW_REPLICA WELL_TEST VSS sky130_fd_pr__res_high_po w=0.35 l=20
.ends globodybias

* two synchroniser clock pins, as the control presents to REF
.subckt control_clock_load CLK VDD VSS
xfirst CLK VSS VSS VSS VSS VDD VDD first_q sky130_fd_sc_hd__dfrtp_1
xsecond CLK VSS VSS VSS VSS VDD VDD second_q sky130_fd_sc_hd__dfrtp_1
.ends control_clock_load
