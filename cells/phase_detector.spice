* Falling-edge phase detector

.subckt phase_detector REF FB KILL RUN UP UPB DN DNB VDDA VSS

* kill input
xkill_invert_n KILL_B KILL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkill_invert_p KILL_B KILL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* UP while REF is low
* REF stays low until the launch, so UP needs no latch. The two tied devices in each stack copy the DN gate below,
* so both outputs see the same drive and load.
xup_pull_n1 UP REF UP_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_pull_n2 UP_STACK1 VDDA UP_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_pull_n3 UP_STACK2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_reset_n UP RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_set_p1 UP_TOP REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_set_p2 UP_TOP VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_set_p3 UP_TOP VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_reset_p UP RESET UP_TOP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_invert_n UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_invert_p UPB UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DN latch, set by FB low or by the kill and held through DNB
xdown_pull_n1 DN FB DOWN_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_pull_n2 DOWN_STACK1 KILL_B DOWN_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_pull_n3 DOWN_STACK2 DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_reset_n DN RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_set_p1 DOWN_TOP FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_set_p2 DOWN_TOP KILL_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_set_p3 DOWN_TOP DNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_reset_p DN RESET DOWN_TOP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdown_invert_n DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_invert_p DNB DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* both fired
xboth_n1 BOTH_B UP BOTH_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboth_n2 BOTH_STACK DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboth_p1 BOTH_B UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboth_p2 BOTH_B DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset delay
xdelay1_n BOTH BOTH_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ UP and DN overlap 0.86 to 1.76 ns over the corners, against 0.1 ns for the pump to switch (detector bench)
xdelay1_p BOTH BOTH_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2_n BOTH_LATE_B BOTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdelay2_p BOTH_LATE_B BOTH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* launch clear
* The clear waits for FB high and KILL low as well, so a late precharge or a long kill cannot set DN after it.
* Its inputs switch at or above the UP and DN gates' levels, and the held gate lets the reset go slowly, so a
* rising REF or FB or a falling KILL has stopped setting UP or DN before the reset falls.
xclear_n1 CLEAR_B REF CLEAR_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long NMOS against wide PMOS: 0.04 to 0.16 V above the UP and DN gates at tt and ff_hot, level at ss_cold
xclear_n2 CLEAR_STACK1 FB CLEAR_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_n3 CLEAR_STACK2 KILL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclear_p1 CLEAR_B REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_p2 CLEAR_B FB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_p3 CLEAR_B KILL_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset held until the launch clear
xreset_n1 RESET BOTH_LATE_B RESET_STACK1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_n2 RESET_STACK1 HELD_B RESET_STACK2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_n3 RESET_STACK2 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_p1 RESET BOTH_LATE_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_p2 RESET HELD_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreset_p3 RESET RUN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xheld_n1 HELD_B CLEAR_B HELD_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xheld_n2 HELD_STACK RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xheld_p1 HELD_B CLEAR_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow release after the clear, while the last input finishes its edge; setting the hold stays fast
xheld_p2 HELD_B RESET VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends phase_detector
