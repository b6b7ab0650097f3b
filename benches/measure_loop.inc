* supply levels, once the supplies are up at start
let supply_to = start + 5n
meas tran logic_supply avg v(VDDL) from=$&start to=$&supply_to
meas tran analog_supply avg v(VDDA) from=$&start to=$&supply_to
let half = logic_supply / 2
let half_analog = analog_supply / 2

* per-cycle replica delay
let delay = vector(cycles + 1)
let launches = vector(cycles + 1)
let k = 1
while k <= cycles
  meas tran launch when v(xdut.ckl)=$&half rise=$&k
  let launches[k] = launch
  let stop = launch + 199n
  let completion = 0
  meas tran completion when v(xdut.mux)=$&half fall=1 from=$&launch to=$&stop
  if completion > 0
    let delay[k] = completion - launch
  else
    let delay[k] = 200n
  end
  let k = k + 1
end

* settled delay and error over the last 20 cycles
let settled = mean(delay[cycles - 19, cycles])
let delay_error_pct = 100 * abs(settled - 100n) / 100n
let settled_delay_ns = settled * 1e9

* lock, the first cycle after EN from which every completion stays within 1 ns
let lock_cycle = cycles + 1
let k = cycles
let inside = 1
while k ge first
  if inside gt 0
    if abs(delay[k] - settled) le 1n
      let lock_cycle = k
    else
      let inside = 0
    end
  end
  let k = k - 1
end
let quiet_cycles = cycles - lock_cycle + 1
let locked = (quiet_cycles ge quiet_needed) * (delay_error_pct le 4)

* A loop that settles far from 100 ns, or whose last cycle is still more than 1 ns off, has not
* locked, and its lock count reads 1000.
let lock_cycles = lock_cycle - first + 1
if delay_error_pct gt 4
  let lock_cycles = 1000
end
if lock_cycle gt cycles
  let lock_cycles = 1000
end
let settled_spread_ns = (vecmax(delay[cycles - 19, cycles]) - vecmin(delay[cycles - 19, cycles])) * 1e9
echo "settled_spread_ns = $&settled_spread_ns"
echo "quiet_cycles = $&quiet_cycles"

* RUN must rise once and stay high
let run_level = v(xdut.run) gt half_analog
let samples = length(run_level)
let run_drop = run_level[0, samples - 2] gt run_level[1, samples - 1]
let run_falls = mean(run_drop) * length(run_drop)

* LOCK rise, counted from the cycle EN rises as the lock is, and LOCK falls after it
* LOCK rises on a REF rising edge, just after its cycle's launch. A LOCK that never rises reads 1000 cycles.
let lock_level = v(LOCK) gt half_analog
let lock_rise_cycles = 1000
if vecmax(lock_level) gt 0
  let lock_samples = length(lock_level)
  let i = 0
  while lock_level[i] lt 1
    let i = i + 1
  end
  let lock_rise_time = time[i]
  let lock_rise_cycle = 0
  let k = 1
  while k <= cycles
    if launches[k] le lock_rise_time
      let lock_rise_cycle = k
    end
    let k = k + 1
  end
  let lock_rise_cycles = lock_rise_cycle - first + 1
  let lock_drop = lock_level[0, lock_samples - 2] gt lock_level[1, lock_samples - 1]
  let lock_falls = mean(lock_drop) * length(lock_drop)
else
  let lock_falls = 0
end
let lock_after_lock_cycles = lock_rise_cycles - lock_cycles

* well and supply over the last 20 cycles
let from = start + 10n + (cycles - 20) * 200n
let to = start + 10n + cycles * 200n
meas tran well_v avg v(WELL) from=$&from to=$&to
meas tran pad_v avg v(WELL_TEST) from=$&from to=$&to
meas tran supply_a avg i(vdda_source) from=$&from to=$&to
let well_mv = 1000 * well_v
let pad_mv = 1000 * pad_v
let supply_current_ua = -1e6 * supply_a

echo "settled_delay_ns = $&settled_delay_ns"
echo "delay_error_pct = $&delay_error_pct"
echo "lock_cycles = $&lock_cycles"
echo "locked = $&locked"
echo "run_falls = $&run_falls"
echo "lock_rise_cycles = $&lock_rise_cycles"
echo "lock_after_lock_cycles = $&lock_after_lock_cycles"
echo "lock_falls = $&lock_falls"
echo "well_mv = $&well_mv"
echo "pad_mv = $&pad_mv"
echo "supply_current_ua = $&supply_current_ua"
