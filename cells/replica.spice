* replica delay line

.subckt replica_stage IN OUT EV FOOT VDDL VSS VPW_REPLICA dummy_width=1 dummy_fingers=1

* precharge and keeper
xprecharge X EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the heaviest node within the ss_cold precharge window
xkeeper X OUT VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L holds off leakage at about 2% of the discharge

* evaluation
xactive X IN FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ one full finger at minimum L for the largest body factor
xdummy X VSS FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w={dummy_width} l=0.15 nf={dummy_fingers} ad={0.29*dummy_width} as={0.29*dummy_width} pd={2*(dummy_width+0.29*dummy_fingers)} ps={2*(dummy_width+0.29*dummy_fingers)} $ held-off inputs set the stage load
cwire_x X VSS 2f $ wire estimate

* output inverter
xoutput_p OUT X VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-up keeps the NMOS share of delay high
xoutput_n OUT X VSS VPW_REPLICA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets the output faster than the stage discharges
.ends replica_stage

.subckt replica_driver IN OUT OUTB VDDL VSS

* The complement comes straight from IN, so the rising input that switches the shifter on a falling IN is one PMOS edge away.
xcomplement_p OUTB IN VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the 16 um shifter input
xcomplement_n OUTB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light load on the dynamic mux node

* true output
xfirst_p A IN VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_n A IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrue_p OUT A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast rise into the 16 um shifter input
xtrue_n OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends replica_driver

.subckt replica BCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ CKLO CKLOB MUXO MUXOB NBIAS REF VDDL VDDA VSS VPW_REPLICA

* clock buffer
xclock_in_p NCK BCLK VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_in_n NCK BCLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as slow as the CKL pull-down, so CKL keeps the clock's 50% duty
xclock_out_p CKL NCK VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclock_out_n CKL NCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak, so CKL falls about as slowly as the mux node and the two driver delays match

* kill delay
* REF falls one driver and shifter delay after CKL, and the starved stage adds the rest of Tk. Only VDDA gates drive the kill, so EV falls sharply at every corner.
xkill_invert_p REFB REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, to keep the load on REF light
xkill_invert_n REFB REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkill_reset KILL_RAMP REFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkill_switch KILL_RAMP REFB KILL_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkill_source KILL_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ mirrors 0.65 uA from the 2/2 bias diode, outside the deep n-well
xkill_cap KILL_RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ sets the VDDA share of Tk with the mirrored current
xkill_sense_p SENSE KILL_RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crowbar current on the slow ramp
xkill_sense_n SENSE KILL_RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkill_regenerate SENSE KILL_PULSEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback sharpens the sense edge to cut crowbar current in the pulse gate

* kill pulse width
xwidth_reset WIDTH SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_switch WIDTH SENSE WIDTH_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_source WIDTH_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ mirrored current sets the pulse width
xwidth_cap WIDTH VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwidth_sense_p WIDTHB WIDTH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crowbar current on the slow ramp
xwidth_sense_n WIDTHB WIDTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_sharp_p WIDTH_SHARP WIDTHB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_sharp_n WIDTH_SHARP WIDTHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kill pulse
xpulse_sense_p KILL_PULSEB SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_width_p KILL_PULSEB WIDTH_SHARP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_sense_n KILL_PULSEB SENSE PULSE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xpulse_width_n PULSE_STACK WIDTH_SHARP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xpulse_drive_p KILL_PULSE KILL_PULSEB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulse_drive_n KILL_PULSE KILL_PULSEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_kill_pulse KILL_PULSE VSS 2f $ wire estimate

* evaluate enable
xevaluate_clock_p EV NCK VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ launches evaluation straight from the clock buffer
xevaluate_kill EV KILL_PULSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDDA, strong at every corner
cwire_ev EV VSS 30f $ wire estimate

* evaluate latch
xlatch_p EVB EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n EVB EV VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeeper_high EV EVB VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds EV high from the clock edge to the kill
xkeeper_low EV EVB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds EV low through the precharge, weak against the launch PMOS
cwire_evb EVB VSS 2f $ wire estimate

* shared foot
xfoot FOOT EV VSS VPW_REPLICA sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32 $ one foot serves every stage and the mux, so EV stays light

* delay chain
xstage1 EV STAGE1 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=100 dummy_fingers=14
xstage2 STAGE1 STAGE2 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=3 dummy_fingers=1
xstage3 STAGE2 STAGE3 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=0.42 dummy_fingers=1
xstage4 STAGE3 STAGE4 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=0.42 dummy_fingers=1
xstage5 STAGE4 STAGE5 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=1.3 dummy_fingers=1
xstage6 STAGE5 STAGE6 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=7.4 dummy_fingers=1
xstage7 STAGE6 STAGE7 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=13.6 dummy_fingers=2
xstage8 STAGE7 STAGE8 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=20.2 dummy_fingers=3
xstage9 STAGE8 STAGE9 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=27.6 dummy_fingers=4
xstage10 STAGE9 STAGE10 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=35.9 dummy_fingers=5
xstage11 STAGE10 STAGE11 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=37.3 dummy_fingers=5
xstage12 STAGE11 STAGE12 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=49.9 dummy_fingers=7
xstage13 STAGE12 STAGE13 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=68.6 dummy_fingers=10
xstage14 STAGE13 STAGE14 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=84.9 dummy_fingers=12
xstage15 STAGE14 STAGE15 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=101.8 dummy_fingers=14
xstage16 STAGE15 STAGE16 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=121.5 dummy_fingers=17
xstage17 STAGE16 STAGE17 EV FOOT VDDL VSS VPW_REPLICA replica_stage dummy_width=155.1 dummy_fingers=21

* tap mux
xmux_precharge MUX EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux_keeper MUX MUXK VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmux_sense_p MUXK MUX VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_sense_n MUXK MUX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect0 MUX SEL0 BRANCH0 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap0 BRANCH0 STAGE2 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect1 MUX SEL1 BRANCH1 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap1 BRANCH1 STAGE3 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect2 MUX SEL2 BRANCH2 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2 BRANCH2 STAGE4 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect3 MUX SEL3 BRANCH3 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3 BRANCH3 STAGE5 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect4 MUX SEL4 BRANCH4 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap4 BRANCH4 STAGE6 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect5 MUX SEL5 BRANCH5 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap5 BRANCH5 STAGE7 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect6 MUX SEL6 BRANCH6 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap6 BRANCH6 STAGE8 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect7 MUX SEL7 BRANCH7 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap7 BRANCH7 STAGE9 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect8 MUX SEL8 BRANCH8 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap8 BRANCH8 STAGE10 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect9 MUX SEL9 BRANCH9 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap9 BRANCH9 STAGE11 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect10 MUX SEL10 BRANCH10 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap10 BRANCH10 STAGE12 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect11 MUX SEL11 BRANCH11 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap11 BRANCH11 STAGE13 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect12 MUX SEL12 BRANCH12 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap12 BRANCH12 STAGE14 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect13 MUX SEL13 BRANCH13 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap13 BRANCH13 STAGE15 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect14 MUX SEL14 BRANCH14 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap14 BRANCH14 STAGE16 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
xselect15 MUX SEL15 BRANCH15 VPW_REPLICA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap15 BRANCH15 STAGE17 FOOT VPW_REPLICA sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=31.16
cwire_mux MUX VSS 10f $ wire estimate

* matched output drivers
xdriver_mux MUX MUXO MUXOB VDDL VSS replica_driver
xdriver_clock CKL CKLO CKLOB VDDL VSS replica_driver

* well junction
xwell VPW_REPLICA VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=3000 perim=240 $ about 1150 um of NMOS width at 2.5 um2 per um
.ends replica
