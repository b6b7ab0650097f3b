* globodybias top level

.subckt globodybias VDDA VDDL VSS BCLK EN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VPW WELL_TEST

* bias
xbias IBIAS NBIAS PBIAS VDDA VSS bias

* replica path
xreplica BCLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N CKL CKL_N MUX MUX_N REF KILL NBIAS
+ VDDL VDDA VSS PWR replica

* matched shifters
xshifters CKL CKL_N MUX MUX_N REF FB VDDA VSS shifter_pair

* control logic, clocked by the reference path
xcontrol ACQUIRE REF EN FB HOLD RUN TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N VDDA VSS control

* REF clocks two flip-flops and FB one, so one more clock pin on FB keeps the shifter pair matched.
xclock_dummy FB VDDA VSS control_clock_load

* detector, pump, limit and filter
xdetector REF FB KILL RUN UP UPB DN DNB VDDA VSS phase_detector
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
