* Detector and pump offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddl=0.55 vwell=0.05

.include ../cells/level_shifter.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/well_limit.spice

* replica driver stage
.subckt driver A Y VDDL VSS
xp Y A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends driver

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* bias block stand-in
ibias_n vdda nbias 1u
rbias_n vdda nbias 10meg
xbias_n nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_p pbias 0 1u
rbias_p pbias 0 10meg
xbias_p pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Launch and completion edges, one skew per cycle in ns: 0 -2 -2 0 0 2 2.
* The first cycle settles the detector and is not counted.
vckl_n ckl_n_source 0 pwl(0 {vddl} 20n {vddl} 21n 0 120n 0 121n {vddl} 220n {vddl} 221n 0 320n 0 321n {vddl} 420n {vddl} 421n 0 520n 0 521n {vddl} 620n {vddl} 621n 0 720n 0 721n {vddl} 820n {vddl} 821n 0 920n 0 921n {vddl} 1020n {vddl} 1021n 0 1120n 0 1121n {vddl} 1220n {vddl} 1221n 0 1320n 0 1321n {vddl})
vckl ckl_source 0 pwl(0 0 20n 0 21n {vddl} 120n {vddl} 121n 0 220n 0 221n {vddl} 320n {vddl} 321n 0 420n 0 421n {vddl} 520n {vddl} 521n 0 620n 0 621n {vddl} 720n {vddl} 721n 0 820n 0 821n {vddl} 920n {vddl} 921n 0 1020n 0 1021n {vddl} 1120n {vddl} 1121n 0 1220n 0 1221n {vddl} 1320n {vddl} 1321n 0)
vmux_n mux_n_source 0 pwl(0 0 120n 0 121n {vddl} 160n {vddl} 161n 0 318n 0 319n {vddl} 360n {vddl} 361n 0 518n 0 519n {vddl} 560n {vddl} 561n 0 720n 0 721n {vddl} 760n {vddl} 761n 0 920n 0 921n {vddl} 960n {vddl} 961n 0 1122n 0 1123n {vddl} 1160n {vddl} 1161n 0 1322n 0 1323n {vddl} 1360n {vddl} 1361n 0)
vmux mux_source 0 pwl(0 {vddl} 120n {vddl} 121n 0 160n 0 161n {vddl} 318n {vddl} 319n 0 360n 0 361n {vddl} 518n {vddl} 519n 0 560n 0 561n {vddl} 720n {vddl} 721n 0 760n 0 761n {vddl} 920n {vddl} 921n 0 960n 0 961n {vddl} 1122n {vddl} 1123n 0 1160n 0 1161n {vddl} 1322n {vddl} 1323n 0 1360n 0 1361n {vddl})
rckl_n ckl_n_source ckl_n_in 1k
rckl ckl_source ckl_in 1k
rmux_n mux_n_source mux_n_in 1k
rmux mux_source mux_in 1k
xdrive_ckl ckl_n_in cklo vddl 0 driver
xdrive_ckl_b ckl_in cklob vddl 0 driver
xdrive_mux mux_n_in muxo vddl 0 driver
xdrive_mux_b mux_in muxob vddl 0 driver

* run from the control logic
vrun run_source 0 pwl(0 0 10n 0 11n {vdd})
rrun run_source run 1k

* shifters, detector, limit and pump
xshift_ref cklo cklob ref vddl vdda 0 level_shifter
xshift_fb muxo muxob fb vddl vdda 0 level_shifter
cref_wire ref 0 15f $ wire estimate, with the control clock pin
cfb_wire fb 0 15f $ wire estimate, with the matched dummy
xdetector ref fb run up upb dn dnb vdda 0 phase_detector
xlimit c1 vddl upok nbias pbias vdda 0 well_limit
xpump up upb dn dnb upok pump_out nbias pbias vdda 0 charge_pump
cpump_wire pump_out 0 20f $ wire estimate
vsense pump_out c1 0

* Loop filter values as plain elements, so that the net charge reads exactly.
c1 c1 0 10p
rfilter c1 c2 200k
c2 c2 0 2.7p
.ic v(c1)={vwell} v(c2)={vwell}

* second pump with its output held at the well voltage, for the current match
vup_probe up_probe_source 0 pwl(0 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0)
vupb_probe upb_probe_source 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 70n 0 70.2n {vdd})
vdn_probe dn_probe_source 0 pwl(0 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0)
vdnb_probe dnb_probe_source 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 110n 0 110.2n {vdd})
rup_probe up_probe_source up_probe 1k
rupb_probe upb_probe_source upb_probe 1k
rdn_probe dn_probe_source dn_probe 1k
rdnb_probe dnb_probe_source dnb_probe 1k
xpump_probe up_probe upb_probe dn_probe dnb_probe vdda held nbias pbias vdda 0 charge_pump
vhold held 0 {vwell}

* Gear integration, because the trapezoidal rule rings in the zero-volt sense source.
.options method=gear

.control
save i(vsense) i(vhold) v(c1) v(ref) v(fb) v(up) v(dn)
tran 0.1n 1480n

* net charge per cycle in fC
meas tran q1 integ i(vsense) from=270n to=470n
meas tran q2 integ i(vsense) from=470n to=670n
meas tran q3 integ i(vsense) from=670n to=870n
meas tran q4 integ i(vsense) from=870n to=1070n
meas tran q5 integ i(vsense) from=1070n to=1270n
meas tran q6 integ i(vsense) from=1270n to=1470n

* mean charge at each skew, then the zero of the straight-line fit
let skew = vector(3)*2 - 2
let charge = vector(3)
let charge[0] = (q1 + q2)*0.5e15
let charge[1] = (q3 + q4)*0.5e15
let charge[2] = (q5 + q6)*0.5e15
let slope = (charge[2] - charge[0])/(skew[2] - skew[0])
let intercept = mean(charge) - slope*mean(skew)
let offset_ns = abs(intercept/slope)
print offset_ns

* pump currents with the output held, in the 3 to 8 ns after each switch closes
meas tran i_up avg i(vhold) from=63n to=68n
meas tran i_down avg i(vhold) from=103n to=108n
let up_down_mismatch_pct = 200*abs(abs(i_up) - abs(i_down))/(abs(i_up) + abs(i_down))
print up_down_mismatch_pct
.endc
.end
