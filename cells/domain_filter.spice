* domain filter

.subckt domain_filter IN OUT VSS

* series resistor, 640 kohm in four segments
xr1 IN RA VSS sky130_fd_pr__res_high_po w=0.35 l=158
xr2 RA RB VSS sky130_fd_pr__res_high_po w=0.35 l=158
xr3 RB RC VSS sky130_fd_pr__res_high_po w=0.35 l=158
xr4 RC OUT VSS sky130_fd_pr__res_high_po w=0.35 l=158

* shunt capacitor, 2 x 1.28 pF
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends domain_filter
