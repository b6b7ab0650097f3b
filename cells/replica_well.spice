* replica well follower

* The amplifier keeps its feedback input as a port so that the stability bench can open the loop.
.subckt replica_well_amplifier C2 SENSE PWR HOLD PBIAS NBIAS VDDA VSS

* NBIAS is not used here. The port keeps the bias interface the same on every block.

* tail
xtail TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 0.94 uA, so that the pair's gm over 1.67 pF crosses near 600 kHz

* input pair
xin_c2 STAGE1 C2 TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for gm, 40 um2 each for matching
xin_sense MIRROR SENSE TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
xmirror MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for the first stage's gain, 0.25 V below the tail at ff_hot
xload STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* The sink runs in weak inversion with PWR at 0.05 V and up, and in triode with PWR at a few mV, where
* the first stage's gain still sets PWR to within 1 mV of C2.
xsink PWR STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short for gm, which sets the second pole against PWR's load
xsource PWR PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4.7 uA, the sink's gm and the rising slew

* Miller compensation
xzero STAGE1 ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=49.2 $ 50 kohm, moves the zero to the left half plane near 2 MHz
xmiller ZERO PWR sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55 $ 1.67 pF

* decoupling capacitor, 6 x 1.67 pF
xdecouple1 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xdecouple2 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xdecouple3 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xdecouple4 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xdecouple5 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xdecouple6 PWR VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* well clamp
xclamp PWR HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds PWR near 2 mV against the 4.7 uA source

* first-stage preset
* While HOLD is high the clamp leaves the pair almost no input, so after a supply ramp STAGE1 creeps up for
* tens of us with the sink off. Tie STAGE1 to the mirror's gate instead, the stage's balanced level, so that
* the sink already holds PWR down when HOLD falls.
xbalance STAGE1 HOLD MIRROR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, a few fF on STAGE1 when off

* node wire estimates
ctail_wire TAIL VSS 10f $ wire estimate
cmirror_wire MIRROR VSS 10f $ wire estimate
cstage1_wire STAGE1 VSS 10f $ wire estimate
cpwr_wire PWR VSS 30f $ wire estimate

.ends replica_well_amplifier

.subckt replica_well C2 PWR HOLD PBIAS NBIAS VDDA VSS
xamplifier C2 PWR PWR HOLD PBIAS NBIAS VDDA VSS replica_well_amplifier
.ends replica_well
