* globodybias top level

.subckt globodybias VDDA VDDL VSS BCLK EN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VPW WELL_TEST LOCK

* bias
xbias IBIAS NBIAS PBIAS VDDA VSS bias

* replica path
xreplica BCLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N CKL CKL_N MUX MUX_N REF KILL NBIAS
+ VDDL VDDA VSS PWR replica

* matched shifters
xshifters CKL CKL_N MUX MUX_N REF FB VDDA VSS shifter_pair

* control logic, clocked by the reference path
xcontrol ACQUIRE REF EN FB HOLD LOCK LONG RUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N VDDA VSS control

* REF clocks nine flip-flops (synchroniser, quiet count and LOCK) and FB one, so eight more clock pins on FB
* keep the shifter pair matched.
xclock_dummy FB VDDA VSS control_clock_pins

* detector, pump, limit and filter
xdetector REF FB KILL RUN UP UPB DN DNB VDDA VSS phase_detector
xlock_timer UP DN LONG NBIAS VDDA VSS lock_timer
xlimit C1 UPOK NBIAS PBIAS VDDA VSS well_limit
xpump UP UPB DN DNB UPOK ACQUIRE C1 NBIAS PBIAS VDDA VSS charge_pump
xfilter C1 C2 HOLD VSS loop_filter

* replica well, inside the loop
xreplica_well C2 PWR HOLD PBIAS NBIAS VDDA VSS replica_well

* domain well, outside the loop
xdomain_filter PWR DRIVE VSS domain_filter
xdriver DRIVE VPW VPW HOLD PBIAS NBIAS VDDA VSS well_driver

* test pad
* About 20 kohm of high-resistance poly keeps a pad short off the well
xtest_resistor VPW WELL_TEST VSS sky130_fd_pr__res_high_po w=0.35 l=20
.ends globodybias

* one synchroniser clock pin, as the control presents to REF
.subckt control_clock_load CLK VDD VSS
xflop CLK VSS VSS VSS VSS VDD VDD flop_q sky130_fd_sc_hd__dfrtp_1
.ends control_clock_load

* eight flip-flops' clock pins, as their first two clock inverters at eight times the width
* Two inverters stand in for eight whole flip-flops, which would add about 200 devices to every run of the macro.
.subckt control_clock_pins CLK VDD VSS
xfirst_n CLOCK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xfirst_p CLOCK_B CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.12 l=0.15 nf=1 ad=1.485 as=1.485 pd=10.82 ps=10.82
xsecond_n CLOCK CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.974 as=0.974 pd=7.3 ps=7.3
xsecond_p CLOCK CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5.12 l=0.15 nf=1 ad=1.485 as=1.485 pd=10.82 ps=10.82
.ends control_clock_pins
