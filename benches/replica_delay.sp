replica delay against the well

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/replica.spice
.include ../cells/level_shifter.spice
.param vdd=1.8 vddl=0.55 period=200n
.csparam supply_logic={vddl}
.csparam clock_period={period}

* supplies
vdda vdda_source 0 {vdd}
rdda vdda_source vdda 1
vddl vddl_source 0 {vddl}
rddl vddl_source vddl 1
cddl vddl 0 1n

* forced well through the well model
vwell well_source 0 0.2
rwell well_source vpw 500
cwell vpw 0 100p

* beat clock
vclock clock_source 0 pulse(0 {vddl} 10n 2n 2n {period/2-2n} {period})
rclock clock_source bclk 1k

* bias diode fed with 1 uA
ibias vdda nbias 1u
rbias vdda nbias 100Meg
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 8
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 {vdd}
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0

xreplica bclk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ cklo cklob muxo muxob nbias ref vddl vdda 0 vpw replica

* reference shifter, as at the top level
xshift_ref cklo cklob ref vddl vdda 0 level_shifter
cref ref 0 30f $ control clock and detector inputs, estimate

* feedback shifter, loaded as the top level loads it
xshift_fb muxo muxob fb vddl vdda 0 level_shifter
cfb_load fb 0 30f

.save v(xreplica.ckl) v(xreplica.mux) v(xreplica.ev)

.control
let half = supply_logic / 2
let tstop = 10n + 1.8 * clock_period

* well at 50 mV
* The kill delay alone is read here, because code 8 completes after the kill at 5 MHz.
alter vwell dc = 0.05
tran 0.2n $&tstop
meas tran clock_fall when v(xreplica.ckl) = $&half fall=2
meas tran precharge when v(xreplica.ev) = $&half fall=1 from=clock_fall
let kill_ns = (precharge - clock_fall) * 1e9

* well at 200 mV
alter vwell dc = 0.2
tran 0.2n $&tstop
meas tran launch when v(xreplica.ckl) = $&half rise=2
meas tran done when v(xreplica.mux) = $&half fall=1 from=launch
meas tran clock_fall when v(xreplica.ckl) = $&half fall=2
meas tran precharge when v(xreplica.ev) = $&half fall=1 from=clock_fall
let delay_ns = (done - launch) * 1e9
let kill_ns = (precharge - clock_fall) * 1e9

* well at 400 mV
alter vwell dc = 0.4
tran 0.2n $&tstop
meas tran launch when v(xreplica.ckl) = $&half rise=2
meas tran done when v(xreplica.mux) = $&half fall=1 from=launch
meas tran clock_fall when v(xreplica.ckl) = $&half fall=2
meas tran precharge when v(xreplica.ev) = $&half fall=1 from=clock_fall
let delay_ns = (done - launch) * 1e9
let kill_ns = (precharge - clock_fall) * 1e9

rusage totcputime

* report
let well_200mv_delay_ns = tran2.delay_ns
let well_400mv_delay_ns = tran3.delay_ns
let kill_delay_ns = tran2.kill_ns
let kill_delay_50mv_ns = tran1.kill_ns
let kill_delay_400mv_ns = tran3.kill_ns
let slope_per_volt = ln(well_200mv_delay_ns / well_400mv_delay_ns) / 0.2
let well_for_100ns_mv = 200 + 1000 * ln(well_200mv_delay_ns / 100) / slope_per_volt
echo "well_200mv_delay_ns = $&well_200mv_delay_ns"
echo "well_400mv_delay_ns = $&well_400mv_delay_ns"
echo "kill_delay_ns = $&kill_delay_50mv_ns"
echo "kill_delay_ns = $&kill_delay_ns"
echo "kill_delay_ns = $&kill_delay_400mv_ns"
echo "well_for_100ns_mv = $&well_for_100ns_mv"
.endc
.end
