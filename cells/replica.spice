* replica delay line

.subckt replica_stage IN OUT EV KILL SOURCE VDDL VSS PWR wn=4 nfn=1 wpre=12 nfpre=3 wpo=18 nfp=4 wno=72 nfno=9

* precharge from the kill to the next launch
xprecharge DYN EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w={wpre} l=0.35 nf={nfpre} ad={0.29*wpre/nfpre*floor((nfpre+1)/2)} as={0.29*wpre/nfpre*(floor(nfpre/2)+1)} pd={2*(wpre/nfpre+0.29)*floor((nfpre+1)/2)} ps={2*(wpre/nfpre+0.29)*(floor(nfpre/2)+1)} $ about 1 um per 20 fF of node restores it within 10% of VDDL at ss, 0 C, 0.495 V before the next launch

* discharge
xdischarge DYN IN SOURCE PWR sky130_fd_pr__nfet_01v8 w={wn} l=1 nf={nfn} ad={0.29*wn/nfn*floor((nfn+1)/2)} as={0.29*wn/nfn*(floor(nfn/2)+1)} pd={2*(wn/nfn+0.29)*floor((nfn+1)/2)} ps={2*(wn/nfn+0.29)*(floor(nfn/2)+1)} $ L = 1 um: discharging a fixed load to VDDL/2 took 0.77 times as long at ff, 70 C, 0.58 V, 0.05 V well as at ff, 27 C, 0.55 V, 0.20 V, against 0.57 at L = 0.15 um

* output inverter
xoutput_p OUT DYN VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w={wpo} l=0.35 nf={nfp} ad={0.29*wpo/nfp*floor((nfp+1)/2)} as={0.29*wpo/nfp*(floor(nfp/2)+1)} pd={2*(wpo/nfp+0.29)*floor((nfp+1)/2)} ps={2*(wpo/nfp+0.29)*(floor(nfp/2)+1)} $ wide against the next gate, so the output follows the dynamic node closely
xoutput_n OUT DYN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wno} l=0.15 nf={nfno} ad={0.29*wno/nfno*floor((nfno+1)/2)} as={0.29*wno/nfno*(floor(nfno/2)+1)} pd={2*(wno/nfno+0.29)*floor((nfno+1)/2)} ps={2*(wno/nfno+0.29)*(floor(nfno/2)+1)} $ four times the PMOS and in the grounded substrate, so the switching level follows the PMOS over temperature and not the well
xreset OUT KILL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the output during the kill pulse; the output NMOS alone left the first stages' outputs at 0.15 to 0.34 V at the next launch at ss, 0 C, 0.495 V
.ends replica_stage

.subckt replica BCLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N CKL CKL_N MUX MUX_N REF KILL NBIAS
+ VDDL VDDA VSS PWR

* clock slope
* CKL is the BCLK pin through an RC rather than a buffer. Its high time is then the pin's, and its falling slope matches MUX's, so the two shifters see the same edge.
xclock_slope_r BCLK CKL VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ about 5.6 kohm with its heads
xclock_slope_c CKL VSS sky130_fd_pr__cap_mim_m3_1 w=11.0 l=11.0 $ gives CKL the falling slope of MUX: at 10 um the FB path ran 0.76 ns longer than the REF path at ss, 0 C, at 12 um 0.50 ns shorter

* launch
xlaunch_invert_p LAUNCH_N BCLK VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlaunch_invert_n LAUNCH_N BCLK VSS PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ wide, so the launch PMOS turns on soon after BCLK rises
xlaunch EV LAUNCH_N VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ lifts EV with every precharge gate on it

* evaluate latch
xlatch_p EVB EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_n EVB EV VSS PWR sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeeper_low EV EVB VSS PWR sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds EV low against the off current of the launch PMOS at ff, 70 C
xevaluate_kill EV KILL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate at VDDA, so EV falls within a nanosecond at every corner

* shared foot
xfoot FOOT EV VSS PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ turns every stage after the first and every tap device off during the precharge
xfoot_clamp FOOT EVB VSS PWR sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the foot at VSS after the foot's channel charge pulls it below VSS at the kill

* delay chains
* Six chains start together on EV. Tap k is stage k/6 of chain k mod 6, and each stage's discharge width sets its delay, so the taps are 8% apart with no stage shorter than 20 ns.
xstage0 EV TAP0 EV KILL VSS VDDL VSS PWR replica_stage wn=3.22 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 0, 53.9 ns at tt with a 0.20 V well
xstage1 EV TAP1 EV KILL VSS VDDL VSS PWR replica_stage wn=2.91 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 1, 58.3 ns at tt with a 0.20 V well
xstage2 EV TAP2 EV KILL VSS VDDL VSS PWR replica_stage wn=2.64 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 2, 62.9 ns at tt with a 0.20 V well
xstage3 EV TAP3 EV KILL VSS VDDL VSS PWR replica_stage wn=2.40 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 3, 68.0 ns at tt with a 0.20 V well
xstage4 EV TAP4 EV KILL VSS VDDL VSS PWR replica_stage wn=2.18 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 4, 73.2 ns at tt with a 0.20 V well
xstage5 EV TAP5 EV KILL VSS VDDL VSS PWR replica_stage wn=1.98 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 5, 79.1 ns at tt with a 0.20 V well
xstage6 TAP0 TAP6 EV KILL FOOT VDDL VSS PWR replica_stage wn=8.19 nfn=2 wpre=10.1 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 6, 86.5 ns at tt with a 0.20 V well
xstage7 TAP1 TAP7 EV KILL FOOT VDDL VSS PWR replica_stage wn=8.15 nfn=2 wpre=10.1 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 7, 92.5 ns at tt with a 0.20 V well
xstage8 TAP2 TAP8 EV KILL FOOT VDDL VSS PWR replica_stage wn=7.86 nfn=2 wpre=10.1 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 8, 99.9 ns at tt with a 0.20 V well
xstage9 TAP3 TAP9 EV KILL FOOT VDDL VSS PWR replica_stage wn=7.52 nfn=2 wpre=10.1 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 9, 107.9 ns at tt with a 0.20 V well
xstage10 TAP4 TAP10 EV KILL FOOT VDDL VSS PWR replica_stage wn=6.99 nfn=2 wpre=10 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 10, 116.3 ns at tt with a 0.20 V well
xstage11 TAP5 TAP11 EV KILL FOOT VDDL VSS PWR replica_stage wn=6.50 nfn=2 wpre=10 nfpre=2 wpo=16 nfp=4 wno=64 nfno=8 $ code 11, 125.8 ns at tt with a 0.20 V well
xstage12 TAP6 TAP12 EV KILL FOOT VDDL VSS PWR replica_stage wn=5.04 nfn=1 wpre=11.1 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 12, 136.8 ns at tt with a 0.20 V well
xstage13 TAP7 TAP13 EV KILL FOOT VDDL VSS PWR replica_stage wn=4.41 nfn=1 wpre=11.1 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 13, 146.9 ns at tt with a 0.20 V well
xstage14 TAP8 TAP14 EV KILL FOOT VDDL VSS PWR replica_stage wn=3.83 nfn=1 wpre=11.1 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 14, 158.7 ns at tt with a 0.20 V well
xstage15 TAP9 TAP15 EV KILL FOOT VDDL VSS PWR replica_stage wn=3.33 nfn=1 wpre=11 nfpre=2 wpo=18 nfp=4 wno=72 nfno=9 $ code 15, 171.2 ns at tt with a 0.20 V well

* tap mux
* Code k selects tap k through four levels of select devices, each above its tap device, so an unselected branch shares no charge with MUX.
xtap0 BRANCH0 TAP0 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ lvt at L = 0.35 um carries as much as at 0.5 um with less gate on the stage output
xtap1 BRANCH1 TAP1 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap2 BRANCH2 TAP2 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap3 BRANCH3 TAP3 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap4 BRANCH4 TAP4 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap5 BRANCH5 TAP5 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap6 BRANCH6 TAP6 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap7 BRANCH7 TAP7 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap8 BRANCH8 TAP8 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap9 BRANCH9 TAP9 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap10 BRANCH10 TAP10 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap11 BRANCH11 TAP11 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap12 BRANCH12 TAP12 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap13 BRANCH13 TAP13 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap14 BRANCH14 TAP14 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xtap15 BRANCH15 TAP15 FOOT PWR sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xselect0_0 TREE1_0 TRIM0_N BRANCH0 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate at VDDA
xselect0_1 TREE1_0 TRIM0 BRANCH1 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_2 TREE1_1 TRIM0_N BRANCH2 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_3 TREE1_1 TRIM0 BRANCH3 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_4 TREE1_2 TRIM0_N BRANCH4 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_5 TREE1_2 TRIM0 BRANCH5 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_6 TREE1_3 TRIM0_N BRANCH6 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_7 TREE1_3 TRIM0 BRANCH7 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_8 TREE1_4 TRIM0_N BRANCH8 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_9 TREE1_4 TRIM0 BRANCH9 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_10 TREE1_5 TRIM0_N BRANCH10 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_11 TREE1_5 TRIM0 BRANCH11 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_12 TREE1_6 TRIM0_N BRANCH12 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_13 TREE1_6 TRIM0 BRANCH13 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_14 TREE1_7 TRIM0_N BRANCH14 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0_15 TREE1_7 TRIM0 BRANCH15 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_0 TREE2_0 TRIM1_N TREE1_0 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_1 TREE2_0 TRIM1 TREE1_1 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_2 TREE2_1 TRIM1_N TREE1_2 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_3 TREE2_1 TRIM1 TREE1_3 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_4 TREE2_2 TRIM1_N TREE1_4 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_5 TREE2_2 TRIM1 TREE1_5 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_6 TREE2_3 TRIM1_N TREE1_6 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1_7 TREE2_3 TRIM1 TREE1_7 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2_0 TREE3_0 TRIM2_N TREE2_0 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2_1 TREE3_0 TRIM2 TREE2_1 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2_2 TREE3_1 TRIM2_N TREE2_2 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2_3 TREE3_1 TRIM2 TREE2_3 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect3_0 MUX TRIM3_N TREE3_0 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect3_1 MUX TRIM3 TREE3_1 PWR sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmux_precharge MUX EV VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ restores MUX and the selected branch at ss, 0 C, 0.495 V

* complements
xclock_invert_p CKL_N CKL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ its rising edge switches the shifter on a falling input
xclock_invert_n CKL_N CKL VSS PWR sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmux_invert_p MUX_N MUX VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the clock side
xmux_invert_n MUX_N MUX VSS PWR sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kill delay
* REF falls a complement and shifter delay after CKL, and a starved VDDA ramp adds the rest of Tk. The ramp devices sit in the grounded substrate, so the well does not move Tk.
xref_invert_p REFB REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_invert_n REFB REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_reset RAMP REFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_switch RAMP REFB RAMP_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xramp_source RAMP_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ mirrors about 1.4 uA from the 2/2 um bias diode into the MIM capacitor and about 12 fF of drawn wiring, so the kill pulse ends before the next launch with VDDL at 0.495 V at ss, 0 C
xramp_cap RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55 $ sets Tk with the mirrored current
xsense_p SENSE RAMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the sense trips low on the ramp and its crowbar current stays small
xsense_n SENSE RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kill pulse width
xwidth_reset WIDTH SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_switch WIDTH SENSE WIDTH_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwidth_source WIDTH_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18 $ mirrors about 2.1 uA into the MIM capacitor and about 12 fF of drawn wiring
xwidth_cap WIDTH VSS sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73 $ sets the pulse width near 16 ns

* kill pulse
xpulse_sense_p KILL_B SENSE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_width_p KILL_B WIDTH VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits the crowbar current on the slow width ramp
xpulse_sense_n KILL_B SENSE PULSE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpulse_width_n PULSE_STACK WIDTH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkill_drive_p KILL KILL_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkill_drive_n KILL KILL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well junction
* The kit's pw2dn diode from PWR to the deep n-well stays out of transients: its series resistance over its area leaves a node of about 3e-13 ohm whose current follows the solver's tolerance. About 320 um of NMOS width sits on PWR, roughly 800 um2 of p-well, so the diode would add about 0.3 pF at 0.4 fF/um2.
.ends replica
