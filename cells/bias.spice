* bias

.subckt bias IBIAS NBIAS PBIAS VDDA VSS

* input diode
xinput IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit sink, 1 uA per 2 um at L 2

* NBIAS is the IBIAS node. A short poly link of about 100 ohm joins the two pins, so the subcircuit keeps both ports.
xlink IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* PMOS reference leg
xsink PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the input diode, 1 uA
xsource PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 1 uA per 4 um at L 2

* bias line wire estimates
cnbias_wire NBIAS VSS 30f $ wire estimate
cpbias_wire PBIAS VSS 30f $ wire estimate

.ends bias
