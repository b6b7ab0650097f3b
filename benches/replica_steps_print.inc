* per-step figures of the forced-well steps, for the model's fit

* The operating point leaves its own plot current, so go back to the transient
setplot tran1

let step = 0
while step lt steps
  let step_well_mv = 1000 * well[step]
  let step_delay_ns = 1e9 * delay[step]
  let step_error_ns = 1e9 * timing_error[step]
  let step_charge_fc = 1e15 * charge[step]
  let step_high_ns = 1e9 * high_time[step]
  echo "model_step $&step $&step_well_mv $&step_delay_ns $&step_error_ns $&step_charge_fc $&step_high_ns"
  let step = step + 1
end
