globodybias replica, shifters, detector and pump with the well forced in steps

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/replica.spice
.include ../cells/level_shifter.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/well_limit.spice
.include ../cells/bias.spice
.include ../cells/globodybias.spice
.param vdd=1.8 vddl=0.55

* supplies
vdda_source VDDA 0 {vdd}
vddl_source VDDL 0 {vddl}

* beat clock, 5 MHz, through a 1 kohm source
vclock clock_source 0 PULSE(0 {vddl} 10n 2n 2n 98n 200n)
rclock clock_source BCLK 1k

* code 8 on the select lines
rselect8 SEL8 VDDA 10k
rselect0 SEL0 0 10k
rselect1 SEL1 0 10k
rselect2 SEL2 0 10k
rselect3 SEL3 0 10k
rselect4 SEL4 0 10k
rselect5 SEL5 0 10k
rselect6 SEL6 0 10k
rselect7 SEL7 0 10k
rselect9 SEL9 0 10k
rselect10 SEL10 0 10k
rselect11 SEL11 0 10k
rselect12 SEL12 0 10k
rselect13 SEL13 0 10k
rselect14 SEL14 0 10k
rselect15 SEL15 0 10k
rrun RUN VDDA 10k

* 1 uA bias with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply IBIAS 1u
rbias bias_supply IBIAS 100meg

* Force the well and the pump output together in eight steps of two cycles, 0.05 to 0.40 V, after a first cycle.
* Each step changes 30 ns after a launch, so the second cycle of each step is clean.
vwell_force VPW_REPLICA 0 PWL(0 0.05
+ 640n 0.05 645n 0.10 1040n 0.10 1045n 0.15 1440n 0.15 1445n 0.20 1840n 0.20 1845n 0.25
+ 2240n 0.25 2245n 0.30 2640n 0.30 2645n 0.35 3040n 0.35 3045n 0.40)
vpump_force pump_out 0 PWL(0 0.05
+ 640n 0.05 645n 0.10 1040n 0.10 1045n 0.15 1440n 0.15 1445n 0.20 1840n 0.20 1845n 0.25
+ 2240n 0.25 2245n 0.30 2640n 0.30 2645n 0.35 3040n 0.35 3045n 0.40)
vpump_sense pump_out C1 0

* macro blocks on the loop's path
xbias IBIAS NBIAS PBIAS VDDA 0 bias
xreplica BCLK SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ CKLO CKLOB MUXO MUXOB NBIAS REF VDDL VDDA 0 VPW_REPLICA replica
xshift_ref CKLO CKLOB REF VDDL VDDA 0 level_shifter
xshift_fb MUXO MUXOB FB VDDL VDDA 0 level_shifter
xref_load REF VDDA 0 control_clock_load
xfb_load FB VDDA 0 control_clock_load
xdetector REF FB RUN UP UPB DN DNB VDDA 0 phase_detector
xlimit C1 VDDL UPOK NBIAS PBIAS VDDA 0 well_limit
xpump UP UPB DN DNB UPOK C1 NBIAS PBIAS VDDA 0 charge_pump

.save v(VDDL) v(xreplica.ckl) v(xreplica.mux) v(xreplica.ev) i(vpump_sense) v(VPW_REPLICA)
.tran 0.5n 3.44u

.control
run
meas tran logic_supply avg v(VDDL) from=0 to=5n
let half = logic_supply / 2
let steps = 8
let well = vector(steps)
let charge = vector(steps)
let delay = vector(steps)

* second cycle of each step
let step = 0
while step < steps
  let cycle = 3 + 2 * step
  let from = 10n + (cycle - 1) * 200n + 25n
  let to = from + 200n
  meas tran launch when v(xreplica.ckl)=$&half rise=$&cycle
  let stop = launch + 199n
  let completion = 0
  meas tran completion when v(xreplica.mux)=$&half fall=1 from=$&launch to=$&stop
  meas tran charge_c integ i(vpump_sense) from=$&from to=$&to
  meas tran fall_at when v(xreplica.ckl)=$&half fall=$&cycle
  meas tran kill_at when v(xreplica.ev)=$&half fall=1 from=$&fall_at to=$&stop
  let kill_delay_ns = (kill_at - fall_at) * 1e9
  echo "kill_delay_ns = $&kill_delay_ns"
  let well[step] = 0.05 + 0.05 * step
  let charge[step] = -charge_c
  if completion > 0
    let delay[step] = completion - launch
  else
    let delay[step] = 200n
  end
  let step = step + 1
end

* Interpolate the well at which the net pump charge crosses zero, and the delay there. Charge into C1 is positive.
let found = 0
let step = 0
while step < steps - 1
  if found = 0
    if charge[step] > 0
      if charge[step + 1] <= 0
        let share = charge[step] / (charge[step] - charge[step + 1])
        let well_locked_mv = 1000 * (well[step] + share * (well[step + 1] - well[step]))
        let lock_delay = delay[step] + share * (delay[step + 1] - delay[step])
        let lock_delay_error_pct = 100 * (lock_delay - 100n) / 100n
        let found = 1
      end
    end
  end
  let step = step + 1
end
if found > 0
  echo "well_locked_mv = $&well_locked_mv"
  echo "lock_delay_error_pct = $&lock_delay_error_pct"
else
  echo "replica: the net pump charge does not cross zero between 0.05 and 0.40 V"
end
.endc
.end
