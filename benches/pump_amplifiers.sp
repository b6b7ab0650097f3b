* Pump amplifier loop gains
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/charge_pump.spice
.include ../cells/bias.spice
.param vdd=1.8 vddl=0.55 vwell=0.05

* supplies
vdda vdda 0 {vdd}

* bias current with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
rbias bias_supply ibias 100meg
xbias ibias nbias pbias vdda 0 bias

* detector outputs idle, limit and acquisition flag as at lock
vlow low_source 0 0
vhigh high_source 0 {vdd}
rup low_source up 1k
rupb high_source upb 1k
rdn low_source dn 1k
rdnb high_source dnb 1k
rupok upok vdda 10k
racquire acquire 0 1k

* closed pump, for its quiescent figures
* The loop filter's C1 and C2 hold the output at the well voltage, so a source stands in for them.
xpump up upb dn dnb upok acquire pump_out nbias pbias vdda_pump 0 charge_pump
vdda_pump vdda_pump 0 {vdd}
vpump_out pump_out 0 {vwell}

* follower loop opened at its input
* The inductor closes the loop at DC only, and the test signal enters the input through the capacitor.
xfollow_open up upb dn dnb upok acquire follow_out nbias pbias vdda 0 follow_dummy follow_input follow_sense follow_sense
+ pump_core
vfollow_out follow_out 0 {vwell}
lfollow_break follow_dummy follow_input 1g
cfollow_inject follow_input follow_test 1
vfollow_test follow_test 0 dc 0 ac 1

* regulator loop opened at its input
xregulate_open up upb dn dnb upok acquire regulate_out nbias pbias vdda 0 regulate_dummy regulate_dummy regulate_sense
+ regulate_input pump_core
vregulate_out regulate_out 0 {vwell}
lregulate_break regulate_sense regulate_input 1g
cregulate_inject regulate_input regulate_test 1
vregulate_test regulate_test 0 dc 0 ac 0

.control
* operating point
op
let pump_supply_ua = -i(vdda_pump)*1e6
let dummy_offset_mv = (v(xpump.dummy) - v(pump_out))*1000
let copy_offset_mv = (v(xpump.copy_sense) - v(pump_out))*1000
print pump_supply_ua dummy_offset_mv copy_offset_mv

* follower loop gain
ac dec 40 100 1g
let loop = -v(follow_dummy)/v(follow_input)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let follower_dc_gain_db = loop_db[0]
let follower_peak_gain_db = vecmax(loop_db)
print follower_dc_gain_db follower_peak_gain_db

* Near 0.05 V the down source leaves saturation and loads the dummy node with tens of kilohms, so the
* follower's loop gain can stay under unity at every frequency. Such a loop has no crossover and cannot
* oscillate, and its margin is printed as 180 degrees.
if follower_peak_gain_db > 0
  meas ac follower_unity_hz when loop_db=0 fall=last
  meas ac follower_crossing_deg find loop_phase at=follower_unity_hz
  let follower_phase_margin_deg = 180 + follower_crossing_deg
  let follower_unity_gain_khz = follower_unity_hz/1000
  print follower_unity_gain_khz
else
  let follower_phase_margin_deg = 180
end
print follower_phase_margin_deg

* regulator loop gain
alter vfollow_test acmag=0
alter vregulate_test acmag=1
ac dec 40 100 1g
let loop = -v(regulate_sense)/v(regulate_input)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac regulator_unity_hz when loop_db=0 fall=last
meas ac regulator_crossing_deg find loop_phase at=regulator_unity_hz
let regulator_phase_margin_deg = 180 + regulator_crossing_deg
let regulator_unity_gain_khz = regulator_unity_hz/1000
let regulator_dc_gain_db = loop_db[0]
print regulator_phase_margin_deg regulator_unity_gain_khz regulator_dc_gain_db
.endc

.end
