* replica bench figures: one clean cycle a step, the first step in the second cycle

echo "code = $&code"
let stop_time = 10n + (steps + 1) * 200n + 5n
tran 0.5n $&stop_time
meas tran logic_supply avg v(VDDL) from=0 to=5n
meas tran analog_supply avg v(VDDA) from=0 to=5n
let half = logic_supply / 2
let half_analog = analog_supply / 2
let well = vector(steps)
let charge = vector(steps)
let delay = vector(steps)
let high_time = vector(steps)
let path_difference = vector(steps)
let timing_error = 0 * vector(steps)

* read each step's cycle
let step = 0
while step lt steps
  let cycle = 2 + step
  meas tran launch when v(CKL)=$&half rise=$&cycle
  let from = launch + 20n
  let to = launch + 185n
  let stop = launch + 199n
  meas tran fall_at when v(CKL)=$&half fall=$&cycle
  meas tran ref_at when v(REF)=$&half_analog fall=1 from=$&fall_at to=$&stop
  meas tran kill_at when v(KILL)=$&half_analog rise=1 from=$&fall_at to=$&stop
  meas tran well_at avg v(PWR) from=$&from to=$&to
  let completion = 0
  let feedback = 0
  meas tran completion when v(MUX)=$&half fall=1 from=$&launch to=$&stop
  meas tran feedback when v(FB)=$&half_analog fall=1 from=$&launch to=$&stop
  meas tran charge_c integ i(vpump_sense) from=$&from to=$&to
  let next_launch = launch + 200n
  let kill_search = launch + 250n
  meas tran kill_end when v(KILL)=$&half_analog fall=1 from=$&kill_at to=$&kill_search
  let kill_delay_ns = (kill_at - fall_at) * 1e9
  let kill_margin_ns = (next_launch - kill_end) * 1e9
  let ref_path_ns = (ref_at - fall_at) * 1e9
  let ckl_high_ns = (fall_at - launch) * 1e9
  echo "kill_delay_ns = $&kill_delay_ns"
  echo "kill_margin_ns = $&kill_margin_ns"
  echo "ref_path_ns = $&ref_path_ns"
  echo "ckl_high_ns = $&ckl_high_ns"
  let well[step] = well_at
  let charge[step] = -charge_c
  let high_time[step] = fall_at - launch
  if completion gt 0
    let delay[step] = completion - launch
    if feedback gt 0
      let fb_path_ns = (feedback - completion) * 1e9
      let step_difference_ns = fb_path_ns - ref_path_ns
      echo "fb_path_ns = $&fb_path_ns"
      echo "step_difference_ns = $&step_difference_ns"
      let path_difference[step] = (feedback - completion) - (ref_at - fall_at)
      let timing_error[step] = feedback - ref_at
    end
  else
    let delay[step] = 200n
  end
  let step = step + 1
end

* Interpolate at the well where the net pump charge crosses zero. Charge into C1 is positive.
let found = 0
let zero_step = -1
let step = 0
while step lt steps - 1
  if found eq 0
    if charge[step] gt 0
      if charge[step + 1] le 0
        let share = charge[step] / (charge[step] - charge[step + 1])
        let zero_step = step
        let found = 1
      end
    end
  end
  let step = step + 1
end

* A replica early at every step leaves the loop at its floor, where the figures are taken at the lowest step.
if found eq 0
  if charge[0] le 0
    let zero_step = 0
    let share = 0
    echo "replica: early at every well step, so the loop rests at its floor and the figures are those at the lowest step"
  else
    echo "replica: the net pump charge does not cross zero between the first and last step"
  end
end

if zero_step ge 0
  let step = zero_step
  let next = step + 1
  let well_zero = well[step] + share * (well[next] - well[step])
  let lock_delay = delay[step] + share * (delay[next] - delay[step])
  let lock_delay_error_pct = 100 * (lock_delay - 100n) / 100n
  let path_difference_ns = 1e9 * (path_difference[step] + share * (path_difference[next] - path_difference[step]))
  let replica_well_mv = 1000 * well_zero
  echo "replica_well_mv = $&replica_well_mv"
  echo "crossing = $&found"
  if found gt 0
    echo "path_difference_ns = $&path_difference_ns"
    echo "lock_delay_error_pct = $&lock_delay_error_pct"

    * domain well at that replica well, through the filter and the driver
    alter vdomain dc = $&well_zero
    op
    let well_locked_mv = 1000 * v(WELL)
    echo "well_locked_mv = $&well_locked_mv"
  end
end
