* Well limit comparator

.subckt well_limit C1 VDDL UPOK NBIAS PBIAS VDDA VSS

* reference divider
* Five equal segments give 0.8 VDDL. About 1 Mohm keeps the VDDL load near 0.5 uA.
xdivider_top VDDL LIMIT_REF VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider_1 LIMIT_REF DIVIDER_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider_2 DIVIDER_1 DIVIDER_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider_3 DIVIDER_2 DIVIDER_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xdivider_4 DIVIDER_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* input stage
xcompare_tail COMPARE_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from PBIAS
xcompare_in_ref COMPARE_MIRROR LIMIT_REF COMPARE_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large area for a few mV of offset
xcompare_in_well COMPARE_OUT C1 COMPARE_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcompare_load_diode COMPARE_MIRROR COMPARE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcompare_load COMPARE_OUT COMPARE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
xgain_n GAIN_OUT COMPARE_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same current density as the load, for no systematic offset
xgain_p GAIN_OUT PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA from PBIAS

* output
xout_n UPOK GAIN_OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout_p UPOK GAIN_OUT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends well_limit
