* well driver

.subckt well_driver INP INN OUT PBIAS NBIAS VDDA VSS

* NBIAS is not used here. The port keeps the bias interface the same on every block.

* split tail sources
xtailp SP PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xtailn SN PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA

* The degeneration resistor joins the two sources and carries no current at balance,
* so it costs no headroom. It cuts the pair's gm about threefold to hold Cc near 5 pF.
xdegen1 SP SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=62
xdegen2 SD1 SD2 VSS sky130_fd_pr__res_high_po w=0.35 l=62
xdegen3 SD2 SD3 VSS sky130_fd_pr__res_high_po w=0.35 l=62
xdegen4 SD3 SN VSS sky130_fd_pr__res_high_po w=0.35 l=62

* input pair
xinp STAGE1 INP SP SP sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for low source voltage at 0.48 V in
xinn MIRROR INN SN SN sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for low source voltage at 0.48 V in

* mirror load
xmirror MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xsink OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8 w=52 l=0.5 nf=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ short and wide, so it stays near saturation at 0.05 V out
xsource OUT PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 uA, sets the second pole against 100 pF and the rising slew

* Miller capacitor, 3 x 1.67 pF
xmiller1 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xmiller2 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xmiller3 STAGE1 OUT sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* node wire estimates
cstage1_wire STAGE1 VSS 10f $ wire estimate
cout_wire OUT VSS 30f $ wire estimate

.ends well_driver
