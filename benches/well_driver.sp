* well driver loop gain

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.include ../cells/well_driver.spice
.include ../cells/bias.spice

.param vdd=1.8 vddl=0.55 vwell=0.05

* supplies, the driver's own apart
vdda VDDA 0 {vdd}
vdda_driver VDDA_DRIVER 0 {vdd}
vddl VDDL 0 {vddl}

* bias current through a real source impedance
ibias 0 IBIAS 1u
rbias IBIAS 0 10meg
xbias IBIAS NBIAS PBIAS VDDA 0 bias

* driver at the operating point, HOLD low
vinp INP 0 {vwell}
vhold HOLD 0 0
xdriver INP INN OUT HOLD PBIAS NBIAS VDDA_DRIVER 0 well_driver

* well model
rwell OUT VPW 500
cwell VPW 0 100p
cwell_logic VPW VDDL 2p

* The inductor closes the loop at DC only, and the test signal enters INN through the capacitor.
lbreak OUT INN 1g
cinject INN TEST 1
vtest TEST 0 dc 0 ac 1

.control
* operating point
op
let supply_current_ua = -i(vdda_driver)*1e6
let offset_mv = 1000*(v(out) - v(inp))
print supply_current_ua offset_mv

* loop gain
ac dec 40 100 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_db=0
meas ac crossing_phase_deg find loop_phase at=unity_gain_hz
let phase_margin_deg = 180+crossing_phase_deg
let unity_gain_khz = unity_gain_hz/1000
print phase_margin_deg unity_gain_khz
.endc

.end
