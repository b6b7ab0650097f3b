* loop filter

.subckt loop_filter C1 C2 HOLD VSS

* C1 at the pump output, 3 x 1.67 pF
* With 6 units the locked loop corrected 4.5% of its error a cycle at tt and locked 91 cycles after EN.
xc1a C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1b C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1c C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* series resistor, 200 kohm in four segments
xr1 C1 RA VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr2 RA RB VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr3 RB RC VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr4 RC C2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2

* C2 at the follower input, 2 x 1.35 pF
xc2a C2 VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8
xc2b C2 VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8

* hold switches
xclear1 C1 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties C1 in a few us and leaks pA hot
xclear2 C2 HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the C1 switch

* node wire estimates
cc1_wire C1 VSS 20f $ wire estimate
cc2_wire C2 VSS 20f $ wire estimate

.ends loop_filter
