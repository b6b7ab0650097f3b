* charge and pulse widths of each cycle, the first cycle left to settle

tran 0.5n $&stop_time 0 0.5n
meas tran analog_supply avg v(VDDA) from=0 to=5n
let half = analog_supply / 2

let k = 1
while k lt cycles
  let start = k * 200n
  let from = start + 20n
  let to = start + 195n
  meas tran charge_c integ i(vpump_sense) from=$&from to=$&to
  meas tran up_rise when v(UP)=$&half rise=1 from=$&from to=$&to
  meas tran up_fall when v(UP)=$&half fall=1 from=$&up_rise to=$&to
  meas tran dn_rise when v(DN)=$&half rise=1 from=$&from to=$&to
  meas tran dn_fall when v(DN)=$&half fall=1 from=$&dn_rise to=$&to
  let charge_fc = -1e15 * charge_c
  let up_ns = 1e9 * (up_fall - up_rise)
  let dn_ns = 1e9 * (dn_fall - dn_rise)
  echo "model_pulse $&k $&charge_fc $&up_ns $&dn_ns"
  meas tran ramp_charge integ i(vramp_sense) from=$&from to=$&to
  meas tran ramp_level find v(C1_RAMP) at=$&from
  let ramp_fc = 1e15 * ramp_charge
  let ramp_mv = 1000 * ramp_level
  echo "model_ramp_pump $&k $&ramp_mv $&ramp_fc"
  let k = k + 1
end

* lock timer: LONG's rise into the UP pulse of cycle 2 and the DN pulse of cycle 3, both 20 ns long
let from = 2 * 200n + 20n
let to = 2 * 200n + 195n
meas tran up_start when v(UP)=$&half rise=1 from=$&from to=$&to
meas tran long_up when v(LONG)=$&half rise=1 from=$&from to=$&to
let from = 3 * 200n + 20n
let to = 3 * 200n + 195n
meas tran dn_start when v(DN)=$&half rise=1 from=$&from to=$&to
meas tran long_dn when v(LONG)=$&half rise=1 from=$&from to=$&to
let long_up_ns = 1e9 * (long_up - up_start)
let long_down_ns = 1e9 * (long_dn - dn_start)
echo "model_long $&long_up_ns $&long_down_ns"

