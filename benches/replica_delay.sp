replica delay, kill and clock figures at one corner

* corner, here tt
* For ss_cold use the ss section with .temp 0, vdd=1.62 and vddl=0.52; for ff_hot the ff section with .temp 70, vdd=1.98 and vddl=0.58.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vddl=0.55
.option seed=1 method=gear chgtol=1e-15 klu
.options num_threads=1

.include ../cells/replica.spice
.include ../cells/shifter_pair.spice

* The well sweep runs at the beat period; set period=1000n to see completions that the kill cuts off at 5 MHz.
.param period=200n
.csparam beat={period}
.csparam supply_logic={vddl}
.csparam supply_analog={vdd}

* Use the code that the trim picks at the corner's process (8 at tt, 1 at ss, 13 at ff) for the clock and kill figures.
.csparam figure_code=8

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* beat clock, high at the start so that the first kill precharges the chain before the first launch
vclock clock_source 0 pulse({vddl} 0 10n 2n 2n {period/2-2n} {period})
rclock clock_source bclk 1k

* bias diode fed with 1 uA
ibias vdda nbias 1u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code, set by the control section
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 {vdd}
vtrim0_n trim0_n_source 0 {vdd}
vtrim1_n trim1_n_source 0 {vdd}
vtrim2_n trim2_n_source 0 {vdd}
vtrim3_n trim3_n_source 0 0
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k
rtrim0_n trim0_n_source trim0_n 10k
rtrim1_n trim1_n_source trim1_n 10k
rtrim2_n trim2_n_source trim2_n 10k
rtrim3_n trim3_n_source trim3_n 10k

* replica well held through the follower's output resistance and its decoupling capacitor
vwell well_source 0 0.2
rwell well_source pwr 10k
xwell_cap pwr 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=71

* replica and the shifter pair, each output loaded about as the top level loads it
xreplica bclk trim0 trim1 trim2 trim3 trim0_n trim1_n trim2_n trim3_n ckl ckl_n mux mux_n ref kill nbias vddl vdda 0 pwr replica
xshifters ckl ckl_n mux mux_n ref fb vdda 0 shifter_pair
cref ref 0 30f
cfb fb 0 30f
ckill kill 0 10f

.save v(bclk) v(ckl) v(mux) v(ref) v(fb) v(kill) v(pwr) v(xreplica.ev)
+ v(xreplica.xstage0.dyn) v(xreplica.xstage1.dyn) v(xreplica.xstage2.dyn) v(xreplica.xstage3.dyn)
+ v(xreplica.xstage4.dyn) v(xreplica.xstage5.dyn) v(xreplica.xstage6.dyn) v(xreplica.xstage7.dyn)
+ v(xreplica.xstage8.dyn) v(xreplica.xstage9.dyn) v(xreplica.xstage10.dyn) v(xreplica.xstage11.dyn)
+ v(xreplica.xstage12.dyn) v(xreplica.xstage13.dyn) v(xreplica.xstage14.dyn) v(xreplica.xstage15.dyn)

.control
let half = supply_logic / 2
let half_analog = supply_analog / 2
let launch = 10n + beat / 2
let next_launch = launch + beat
let tstop = next_launch + 5n
let wells = vector(6)
let wells[0] = 0
let wells[1] = 0.05
let wells[2] = 0.1
let wells[3] = 0.2
let wells[4] = 0.3
let wells[5] = 0.4

* sweep the well at each code
foreach code 0 4 8 12 15
  let bits = $code
  let bit0 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let bit1 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let bit2 = bits - 2 * floor(bits / 2)
  let bit3 = floor(bits / 2)
  let level0 = supply_analog * bit0
  let level1 = supply_analog * bit1
  let level2 = supply_analog * bit2
  let level3 = supply_analog * bit3
  let level0_n = supply_analog - level0
  let level1_n = supply_analog - level1
  let level2_n = supply_analog - level2
  let level3_n = supply_analog - level3
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim0_n dc = $&level0_n
  alter vtrim1_n dc = $&level1_n
  alter vtrim2_n dc = $&level2_n
  alter vtrim3_n dc = $&level3_n
  let delays = vector(6)
  let step = 0
  while step < 6
    let well = wells[step]
    alter vwell dc = $&well
    tran 0.2n $&tstop
    let done = 0
    let stop = next_launch - 5n
    meas tran rise_at when v(ckl)=$&half rise=1 from=$&launch
    meas tran fall_at when v(ckl)=$&half fall=1 from=$&rise_at
    meas tran done when v(mux)=$&half fall=1 from=$&rise_at to=$&stop
    meas tran kill_at when v(xreplica.ev)=$&half fall=1 from=$&fall_at
    let delays[step] = 0
    let killed = 1
    if done > rise_at
      if done < kill_at
        let delays[step] = (done - rise_at) * 1e9
        let killed = 0
      end
    end
    let well_mv = 1000 * well
    if killed > 0
      echo "code $code, well $&well_mv mV: delay_ns = killed"
    else
      let delay_ns = delays[step]
      echo "code $code, well $&well_mv mV: delay_ns = $&delay_ns"
    end
    let step = step + 1
  end

  * well for 100 ns and the slope there, from the two bracketing wells
  let found = 0
  let step = 0
  while step < 5
    if found = 0
      let upper = delays[step]
      let lower = delays[step + 1]
      if upper >= 100
        if lower > 0
          if lower < 100
            let slope = ln(upper / lower) / (wells[step + 1] - wells[step])
            let well_100ns_mv = 1000 * (wells[step] + ln(upper / 100) / slope)
            let slope_ns_per_v = 100 * slope
            echo "code $code: well_for_100ns_mv = $&well_100ns_mv"
            echo "code $code: slope_ns_per_v = $&slope_ns_per_v"
            let found = 1
          end
        end
      end
    end
    let step = step + 1
  end
  if found = 0
    echo "code $code: well_for_100ns_mv = outside 0 to 400"
  end
end

* clock, shifter pair, kill and precharge at the figure code, well at 0.05, 0.2 and 0.4 V
let bits = figure_code
let bit0 = bits - 2 * floor(bits / 2)
let bits = floor(bits / 2)
let bit1 = bits - 2 * floor(bits / 2)
let bits = floor(bits / 2)
let bit2 = bits - 2 * floor(bits / 2)
let bit3 = floor(bits / 2)
let level0 = supply_analog * bit0
let level1 = supply_analog * bit1
let level2 = supply_analog * bit2
let level3 = supply_analog * bit3
let level0_n = supply_analog - level0
let level1_n = supply_analog - level1
let level2_n = supply_analog - level2
let level3_n = supply_analog - level3
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim0_n dc = $&level0_n
alter vtrim1_n dc = $&level1_n
alter vtrim2_n dc = $&level2_n
alter vtrim3_n dc = $&level3_n
foreach well 0.05 0.2 0.4
  alter vwell dc = $well
  tran 0.2n $&tstop
  meas tran rise_at when v(ckl)=$&half rise=1 from=$&launch
  meas tran fall_at when v(ckl)=$&half fall=1 from=$&rise_at
  meas tran ref_at when v(ref)=$&half_analog fall=1 from=$&fall_at
  meas tran kill_at when v(xreplica.ev)=$&half fall=1 from=$&fall_at
  meas tran pulse_on when v(kill)=$&half_analog rise=1 from=$&fall_at
  meas tran pulse_off when v(kill)=$&half_analog fall=1 from=$&pulse_on
  let well_mv = 1000 * $well
  let clock_high_ns = (fall_at - rise_at) * 1e9
  let clock_to_ref_ns = (ref_at - fall_at) * 1e9
  let kill_delay_ns = (kill_at - fall_at) * 1e9
  let kill_width_ns = (pulse_off - pulse_on) * 1e9
  echo "well $&well_mv mV: clock_high_ns = $&clock_high_ns"
  echo "well $&well_mv mV: clock_to_ref_ns = $&clock_to_ref_ns"
  echo "well $&well_mv mV: kill_delay_ns = $&kill_delay_ns"
  echo "well $&well_mv mV: kill_width_ns = $&kill_width_ns"
  let stop = next_launch - 5n
  let done = 0
  meas tran done when v(mux)=$&half fall=1 from=$&rise_at to=$&stop
  if done > rise_at
    meas tran fb_at when v(fb)=$&half_analog fall=1 from=$&done
    let mux_to_fb_ns = (fb_at - done) * 1e9
    let pair_ns = mux_to_fb_ns - clock_to_ref_ns
    echo "well $&well_mv mV: mux_to_fb_ns = $&mux_to_fb_ns"
    echo "well $&well_mv mV: pair_difference_ns = $&pair_ns"
  end

  * precharge level at the next launch, lowest dynamic node and MUX
  let lowest = supply_logic
  foreach node xreplica.xstage0.dyn xreplica.xstage1.dyn xreplica.xstage2.dyn xreplica.xstage3.dyn xreplica.xstage4.dyn xreplica.xstage5.dyn xreplica.xstage6.dyn xreplica.xstage7.dyn xreplica.xstage8.dyn xreplica.xstage9.dyn xreplica.xstage10.dyn xreplica.xstage11.dyn xreplica.xstage12.dyn xreplica.xstage13.dyn xreplica.xstage14.dyn xreplica.xstage15.dyn
    meas tran level find v($node) at=$&next_launch
    if level < lowest
      let lowest = level
    end
  end
  meas tran mux_level find v(mux) at=$&next_launch
  let precharge_pct = 100 * lowest / supply_logic
  let mux_precharge_pct = 100 * mux_level / supply_logic
  echo "well $&well_mv mV: precharge_lowest_pct = $&precharge_pct"
  echo "well $&well_mv mV: precharge_mux_pct = $&mux_precharge_pct"

  * kick on the replica well over the cycle
  meas tran well_max max v(pwr) from=$&launch to=$&next_launch
  meas tran well_min min v(pwr) from=$&launch to=$&next_launch
  let kick_mv = 1000 * (well_max - well_min)
  echo "well $&well_mv mV: well_kick_mv = $&kick_mv"
end
.endc
.end
