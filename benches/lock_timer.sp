* Lock timer behind the detector and pump
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/shifter_pair.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/lock_timer.spice
.include ../cells/bias.spice
.param vdd=1.8 vddl=0.55 vwell=0.20

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* bias current with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
rbias bias_supply ibias 100meg
xbias ibias nbias pbias vdda 0 bias

* replica well under the VDDL inverters
vwell_source pwr_source 0 {vwell}
rwell_source pwr_source pwr 1k

* Launch and completion edges, one skew per cycle in ns: 0 0 +1 -1 +20 -20. The first cycle settles the
* detector and is not counted.
vckl ckl_source 0 pwl(0n 0 20n 0 21n {vddl} 120n {vddl} 121n 0 220n 0 221n {vddl} 320n {vddl} 321n 0 420n 0
+ 421n {vddl} 520n {vddl} 521n 0 620n 0 621n {vddl} 720n {vddl} 721n 0 820n 0 821n {vddl} 920n {vddl} 921n 0
+ 1020n 0 1021n {vddl} 1120n {vddl} 1121n 0 1220n 0 1221n {vddl} 1320n {vddl} 1321n 0 1420n 0)
vmux mux_source 0 pwl(0n {vddl} 320n {vddl} 321n 0 375n 0 385n {vddl} 520n {vddl} 521n 0 575n 0 585n {vddl}
+ 721n {vddl} 722n 0 775n 0 785n {vddl} 919n {vddl} 920n 0 975n 0 985n {vddl} 1140n {vddl} 1141n 0 1175n 0
+ 1185n {vddl} 1300n {vddl} 1301n 0 1375n 0 1385n {vddl})
vkill kill_source 0 pwl(0n 0 170n 0 171n {vdd} 185n {vdd} 186n 0 370n 0 371n {vdd} 385n {vdd} 386n 0 570n 0
+ 571n {vdd} 585n {vdd} 586n 0 770n 0 771n {vdd} 785n {vdd} 786n 0 970n 0 971n {vdd} 985n {vdd} 986n 0 1170n 0
+ 1171n {vdd} 1185n {vdd} 1186n 0 1370n 0 1371n {vdd} 1385n {vdd} 1386n 0)
rckl ckl_source ckl 1k
rmux mux_source mux 1k
rkill kill_source kill 1k

* complement inverters, as in the replica
xckl_invert_p ckl_n ckl vddl vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xckl_invert_n ckl_n ckl 0 pwr sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmux_invert_p mux_n mux vddl vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmux_invert_n mux_n mux 0 pwr sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* run from the control, one REF edge into the second cycle
vrun run_source 0 pwl(0 0 235n 0 236n {vdd})
rrun run_source run 1k

* well limit stand-in and acquisition flag, boost off as at lock
rupok upok vdda 10k
racquire acquire 0 1k

* shifters, detector, pump and timer
xshifters ckl ckl_n mux mux_n ref fb vdda 0 shifter_pair
cref_load ref 0 26f $ control clock pins, kill inverter and wire
cfb_load fb 0 26f $ control pin, matched dummy and wire
xdetector ref fb kill run up upb dn dnb vdda 0 phase_detector
xpump up upb dn dnb upok acquire pump_out nbias pbias vdda 0 charge_pump
vpump_hold pump_out 0 {vwell}
xtimer up dn long nbias vdda 0 lock_timer
clong_load long 0 20f $ six control gate inputs and wire

.control
save v(vdda) v(up) v(dn) v(long) v(ref) v(fb)
tran 0.05n 1450n 0 0.1n
let half = v(vdda)[0]/2

* reset pulse, the longer of UP and DN at zero skew
meas tran up_rise when v(up)=half rise=1 from=515n
meas tran up_fall when v(up)=half fall=1 from=515n
meas tran dn_rise when v(dn)=half rise=1 from=515n
meas tran dn_fall when v(dn)=half fall=1 from=515n
let up_width = (up_fall - up_rise)*1e9
let dn_width = (dn_fall - dn_rise)*1e9
let reset_pulse_ns = up_width
if dn_width > up_width
  let reset_pulse_ns = dn_width
end
print reset_pulse_ns

* LONG rises on the 1 ns skews or the reset pulses
let long_rises = 0
let long_was = 0
let i = 0
let points = length(time)
while i < points
  if v(long)[i] > half
    if long_was = 0
      if time[i] > 300e-9
        if time[i] < 1100e-9
          let long_rises = long_rises + 1
        end
      end
    end
    let long_was = 1
  else
    let long_was = 0
  end
  let i = i + 1
end
let false_long_pulses = long_rises
print false_long_pulses

* trip on a 20 ns UP pulse and on a 20 ns DN pulse, each printed as long_trip_ns
* The leading output's pulse is the phase error plus the reset pulse, so LONG rises at an error of
* long_error_ns.
meas tran long_up_start when v(up)=half rise=1 from=1115n
meas tran long_up_trip when v(long)=half rise=1 from=1115n
meas tran long_down_start when v(dn)=half rise=1 from=1295n
meas tran long_down_trip when v(long)=half rise=1 from=1295n
let long_trip_ns = (long_up_trip - long_up_start)*1e9
let long_error_ns = long_trip_ns - reset_pulse_ns
print long_trip_ns long_error_ns
let long_trip_ns = (long_down_trip - long_down_start)*1e9
let long_error_ns = long_trip_ns - reset_pulse_ns
print long_trip_ns long_error_ns

* LONG back low after the long pulse ends
meas tran long_up_end when v(up)=half fall=1 from=1115n
meas tran long_up_release when v(long)=half fall=1 from=1115n
let long_release_ns = (long_up_release - long_up_end)*1e9
print long_release_ns
.endc
.end
