* loop filter

.subckt loop_filter C1 C2 VPW RUN_N VSS

* C1 at the pump output, 6 x 1.67 pF
xc1a C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1b C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1c C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1d C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1e C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1f C1 VSS sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* series resistor, 200 kohm in four segments
xr1 C1 RA VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr2 RA RB VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr3 RB RC VSS sky130_fd_pr__res_high_po w=0.35 l=49.2
xr4 RC C2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.2

* C2 at the driver input, 2 x 1.35 pF
xc2a C2 VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8
xc2b C2 VSS sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8

* reset switches
xclear1 C1 RUN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties C1 in a few us and leaks pA hot; a short RUN dip takes little charge
xclear2 C2 RUN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the C1 switch

* The well clamp holds VPW at 0 V while RUN is low, also while the driver starts up with the supplies.
xclear_well VPW RUN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the driver's 14 uA pull-up (16.8 mV at tt, 26.8 mV at ff_hot in the power-up bench)

* node wire estimates
cc1_wire C1 VSS 20f $ wire estimate
cc2_wire C2 VSS 20f $ wire estimate

.ends loop_filter
