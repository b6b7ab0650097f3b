* Falling-edge phase detector

.subckt phase_detector REF FB RUN UP UPB DN DNB VDDA VSS

* REF input
xref_invert_n REF_B REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_invert_p REF_B REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* REF armed while high
* Arming waits for the inverted input to fall first, so a rising REF can never set the output latch.
xref_delay_n REF_DELAYED REF_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_delay_p REF_DELAYED REF_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xref_arm_set_na REF_ARMED_N REF_DELAYED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_arm_set_nb REF_ARMED_N REF_ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_arm_set_pa REF_ARM_SET_MID REF_DELAYED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_arm_set_pb REF_ARMED_N REF_ARMED REF_ARM_SET_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_arm_hold_na REF_ARMED RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_arm_hold_nb REF_ARMED REF_ARMED_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_arm_hold_pa REF_ARM_HOLD_MID RESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_arm_hold_pb REF_ARMED REF_ARMED_N REF_ARM_HOLD_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* UP set on the falling edge
xref_set_na UP_LATCH_N REF_B REF_SET_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xref_set_nb REF_SET_MID REF_ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xref_set_nc UP_LATCH_N UP_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_set_pa REF_SET_TOP REF_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_set_pb REF_SET_TOP REF_ARMED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_set_pc UP_LATCH_N UP_LATCH REF_SET_TOP VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_hold_na UP_LATCH RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_hold_nb UP_LATCH UP_LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_hold_pa REF_HOLD_MID RESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_hold_pb UP_LATCH UP_LATCH_N REF_HOLD_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* UP drivers
xref_out_n UP UP_LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xref_out_p UP UP_LATCH_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xref_out_b_n UPB UP_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xref_out_b_p UPB UP_LATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* FB input
xfb_invert_n FB_B FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_invert_p FB_B FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FB armed while high
* Arming waits for the inverted input to fall first, so a rising FB can never set the output latch.
xfb_delay_n FB_DELAYED FB_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_delay_p FB_DELAYED FB_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_arm_set_na FB_ARMED_N FB_DELAYED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_arm_set_nb FB_ARMED_N FB_ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_arm_set_pa FB_ARM_SET_MID FB_DELAYED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_arm_set_pb FB_ARMED_N FB_ARMED FB_ARM_SET_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_arm_hold_na FB_ARMED RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_arm_hold_nb FB_ARMED FB_ARMED_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_arm_hold_pa FB_ARM_HOLD_MID RESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_arm_hold_pb FB_ARMED FB_ARMED_N FB_ARM_HOLD_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DN set on the falling edge
xfb_set_na DN_LATCH_N FB_B FB_SET_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_set_nb FB_SET_MID FB_ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_set_nc DN_LATCH_N DN_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_set_pa FB_SET_TOP FB_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_set_pb FB_SET_TOP FB_ARMED VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_set_pc DN_LATCH_N DN_LATCH FB_SET_TOP VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_hold_na DN_LATCH RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_hold_nb DN_LATCH DN_LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_hold_pa FB_HOLD_MID RESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_hold_pb DN_LATCH DN_LATCH_N FB_HOLD_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DN drivers
xfb_out_n DN DN_LATCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_out_p DN DN_LATCH_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xfb_out_b_n DNB DN_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_out_b_p DNB DN_LATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* reset when both are set
xboth_na BOTH_N UP_LATCH BOTH_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xboth_nb BOTH_MID DN_LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xboth_pa BOTH_N UP_LATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xboth_pb BOTH_N DN_LATCH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_delay1_n BOTH_LATE BOTH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets about 1 ns a stage
xreset_delay1_p BOTH_LATE BOTH_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_delay2_n BOTH_LATE_N BOTH_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_delay2_p BOTH_LATE_N BOTH_LATE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clear pulse at each launch
xclear_delay1_n REF_LATE1 REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_delay1_p REF_LATE1 REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_delay2_n REF_LATE2 REF_LATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_delay2_p REF_LATE2 REF_LATE1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_delay3_n REF_LATE_N REF_LATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_delay3_p REF_LATE_N REF_LATE2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_na CLEAR_N REF CLEAR_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_nb CLEAR_MID REF_LATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_pa CLEAR_N REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_pb CLEAR_N REF_LATE_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FB carries the same gate load as REF, so the shifter pair stays matched
xfb_load_n FB_LOAD FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_load_p FB_LOAD FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_load_na FB_LOAD_N FB FB_LOAD_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_load_nb FB_LOAD_MID FB_LOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_load_pa FB_LOAD_N FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfb_load_pb FB_LOAD_N FB_LOAD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reset, clear and run
xreset_na RESET RUN RESET_MID1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xreset_nb RESET_MID1 CLEAR_N RESET_MID2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xreset_nc RESET_MID2 BOTH_LATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xreset_pa RESET RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_pb RESET CLEAR_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_pc RESET BOTH_LATE_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends phase_detector
