* replica well follower stability, offset and kick recovery

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.include ../cells/replica_well.spice
.include ../cells/domain_filter.spice
.include ../cells/loop_filter.spice
.include ../cells/bias.spice

.param vdd=1.8 vddl=0.55 vwell=0.05
.param junction_count=1
.csparam well_target={vwell}

* supplies, the follower's own apart
vdda VDDA 0 {vdd}
vdda_follower VDDA_FOLLOWER 0 {vdd}

* bias current through a real source impedance
ibias 0 IBIAS 1u
rbias IBIAS 0 10meg
xbias IBIAS NBIAS PBIAS VDDA 0 bias
vhold HOLD 0 0

* loop filter, its C1 set through 1 Mohm in place of the pump
vc1 C1_SOURCE 0 {vwell}
rc1 C1_SOURCE C1 1meg
xfilter C1 C2 HOLD 0 loop_filter

* follower as the macro uses it, with the replica's bodies and the domain filter
xfollower C2 PWR HOLD PBIAS NBIAS VDDA_FOLLOWER 0 replica_well
xbodies PWR 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF of replica NMOS bodies
xdomain_filter PWR DRIVE 0 domain_filter
xdriver_input DRIVE 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ the driver's input above its bandwidth

* replica kick, 0.2 pC each way
ikick 0 PWR PWL(0 0 5u 0 5.001u 20u 5.010u 20u 5.011u 0 10u 0 10.001u -20u 10.010u -20u 10.011u 0)

* open copy for the loop gain, on its own bias and input
vc2_open C2_OPEN 0 {vwell}
ibias_open 0 IBIAS_OPEN 1u
rbias_open IBIAS_OPEN 0 10meg
xbias_open IBIAS_OPEN NBIAS_OPEN PBIAS_OPEN VDDA 0 bias
xopen C2_OPEN SENSE PWR_OPEN HOLD PBIAS_OPEN NBIAS_OPEN VDDA 0 replica_well_amplifier
xopen_bodies PWR_OPEN 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xopen_filter PWR_OPEN DRIVE_OPEN 0 domain_filter
xopen_driver_input DRIVE_OPEN 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* The junction hangs on a current probe, so that its series resistance of about 3e-13 ohm
* stays off PWR_OPEN's row, where it would swamp the node's own conductance.
vjunction PWR_OPEN JUNCTION 0
xjunction JUNCTION VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=3000 perim=240 m={junction_count}

* The well is held at vwell at DC only, and the test signal enters SENSE through the capacitor.
vwell_hold WELL_HOLD 0 {vwell}
lhold WELL_HOLD PWR_OPEN 1g
lbreak PWR_OPEN SENSE 1g
cinject SENSE TEST 1
vtest TEST 0 dc 0 ac 1

.control
* find the C2 level that sets PWR to vwell
dc vc1 0 0.5 0.5m
meas dc level when v(pwr)=$&well_target
let offset_mv = 1000*(well_target - level)
echo "offset_mv = $&offset_mv"
set c2_level = $&level

* offset at both ends of the well range
meas dc c2_low find v(c2) at=5m
meas dc pwr_low find v(pwr) at=5m
meas dc c2_high find v(c2) at=0.4
meas dc pwr_high find v(pwr) at=0.4
let low_offset_mv = 1000*(pwr_low - c2_low)
let high_offset_mv = 1000*(pwr_high - c2_high)
echo "low_offset_mv = $&low_offset_mv"
echo "high_offset_mv = $&high_offset_mv"

* loop gain
alter vc1 dc = $c2_level
alter vc2_open dc = $c2_level
op
let supply_current_ua = -1e6*i(vdda_follower)
echo "supply_current_ua = $&supply_current_ua"
ac dec 40 100 1g
let loop = -v(pwr_open)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_db=0
meas ac crossing_phase_deg find loop_phase at=unity_gain_hz
let phase_margin_deg = 180 + crossing_phase_deg
let unity_gain_khz = unity_gain_hz/1000
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_khz = $&unity_gain_khz"

* kick recovery
* The open copy's junction is switched off (m=0) for the transient, where its sub-femto-ohm node stalls the time step.
alterparam junction_count=0
reset
alter vc1 dc = $c2_level
tran 1n 15u
meas tran before_rise avg v(pwr) from=4.5u to=5u
meas tran before_fall avg v(pwr) from=9.5u to=10u
let rise_error = abs(v(pwr) - before_rise)
let fall_error = abs(v(pwr) - before_fall)
meas tran rise_step max rise_error from=5u to=10u
meas tran fall_step max fall_error from=10u to=15u
meas tran rise_settled when rise_error=1m cross=last from=5u to=10u
meas tran fall_settled when fall_error=1m cross=last from=10u to=15u
let kick_step_mv = 1000*max(rise_step, fall_step)
let kick_recovery_ns = 1e9*max(rise_settled - 5u, fall_settled - 10u)
echo "kick_step_mv = $&kick_step_mv"
echo "kick_recovery_ns = $&kick_recovery_ns"
.endc

.end
