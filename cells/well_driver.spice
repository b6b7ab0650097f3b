* well driver

.subckt well_driver INP INN OUT HOLD PBIAS NBIAS VDDA VSS

* NBIAS is not used here. The port keeps the bias interface the same on every block.

* tail
xtail TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, weak inversion pair for a small Miller capacitor

* input pair
* Each device is drawn as four fingers interleaved ABBA-BAAB around a common centroid, with dummies at both ends.
xinp STAGE1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=5 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 150 um2 each for 0.85 mV of offset sigma
xinn MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=30 l=5 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 150 um2 each for 0.85 mV of offset sigma

* mirror load
xmirror MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long, so its mismatch enters the offset at a third of its threshold spread
xload STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
xsink OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.5 nf=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ short and wide, so it stays near saturation at 0.05 V out
xsource OUT PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 uA, sets the second pole against 100 pF and the rising slew

* Miller capacitor, 3 x 1.67 pF
xmiller1 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xmiller2 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xmiller3 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* well clamp
xclamp OUT HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 40 ohm, so the 14 uA source lifts VPW by under 1 mV while HOLD is high

* node wire estimates
cstage1_wire STAGE1 VSS 10f $ wire estimate
cout_wire OUT VSS 30f $ wire estimate

.ends well_driver
