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
  let k = k + 1
end
