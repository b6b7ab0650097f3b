* Detector and pump offset
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/shifter_pair.spice
.include ../cells/phase_detector.spice
.include ../cells/charge_pump.spice
.include ../cells/bias.spice
.param vdd=1.8 vddl=0.55 vwell=0.05

* supplies
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* bias current with a mirror's output resistance
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
rbias bias_supply ibias 100meg
xbias ibias nbias pbias vdda 0 bias

* replica well under the VDDL inverters, at the filter's level
vwell_source pwr_source 0 {vwell}
rwell_source pwr_source pwr 1k

* Launch and completion edges, one skew per cycle in ns: 0 -2 -2 0 0 2 2, then a completion 1 ns after the kill
* and a completion on time, both followed by the slowest precharge, which reaches 90% of VDDL at the next launch.
* The first cycle settles the detector and is not counted.
vckl ckl_source 0 pwl(0n 0 20n 0 21n {vddl} 120n {vddl} 121n 0 220n 0 221n {vddl} 320n {vddl} 321n 0 420n 0
+ 421n {vddl} 520n {vddl} 521n 0 620n 0 621n {vddl} 720n {vddl} 721n 0 820n 0 821n {vddl} 920n {vddl} 921n 0
+ 1020n 0 1021n {vddl} 1120n {vddl} 1121n 0 1220n 0 1221n {vddl} 1320n {vddl} 1321n 0 1420n 0 1421n {vddl}
+ 1520n {vddl} 1521n 0 1620n 0 1621n {vddl} 1720n {vddl} 1721n 0 1820n 0 1821n {vddl} 1920n {vddl} 1921n 0
+ 2020n 0 2021n {vddl} 2120n {vddl} 2121n 0)
vmux mux_source 0 pwl(0n {vddl} 320n {vddl} 321n 0 375n 0 385n {vddl} 518n {vddl} 519n 0 575n 0 585n {vddl}
+ 718n {vddl} 719n 0 775n 0 785n {vddl} 920n {vddl} 921n 0 975n 0 985n {vddl} 1120n {vddl} 1121n 0 1175n 0
+ 1185n {vddl} 1322n {vddl} 1323n 0 1375n 0 1385n {vddl} 1522n {vddl} 1523n 0 1575n 0 1585n {vddl}
+ 1771n {vddl} 1772n 0 1775n 0 1825n {vddl} 1920n {vddl} 1921n 0 1975n 0 2025n {vddl} 2120n {vddl} 2121n 0
+ 2175n 0 2185n {vddl})
vkill kill_source 0 pwl(0n 0 170n 0 171n {vdd} 185n {vdd} 186n 0 370n 0 371n {vdd} 385n {vdd} 386n 0 570n 0
+ 571n {vdd} 585n {vdd} 586n 0 770n 0 771n {vdd} 785n {vdd} 786n 0 970n 0 971n {vdd} 985n {vdd} 986n 0 1170n 0
+ 1171n {vdd} 1185n {vdd} 1186n 0 1370n 0 1371n {vdd} 1385n {vdd} 1386n 0 1570n 0 1571n {vdd} 1585n {vdd}
+ 1586n 0 1770n 0 1771n {vdd} 1785n {vdd} 1786n 0 1970n 0 1971n {vdd} 1985n {vdd} 1986n 0 2170n 0 2171n {vdd}
+ 2185n {vdd} 2186n 0)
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

* well limit stand-in and acquisition flag
rupok upok vdda 10k
racquire acquire 0 1k

* shifters, detector and pump
xshifters ckl ckl_n mux mux_n ref fb vdda 0 shifter_pair
cref_load ref 0 26f $ control clock pins, kill inverter and wire
cfb_load fb 0 26f $ control pin, matched dummy and wire
xdetector ref fb kill run up upb dn dnb vdda 0 phase_detector
xpump up upb dn dnb upok acquire pump_out nbias pbias vdda 0 charge_pump
cpump_wire pump_out 0 20f $ wire estimate
vsense pump_out c1 0

* Late launch edges into a second detector driven straight from sources
* Each cycle ends with the kill setting DN, FB falling 0.5 ns later. The next launch (400 ns, then every 200 ns)
* clears with FB rising at 36, 42 and 60 ns after KILL falls at 10 ns and REF rises at 34 ns, as in the low half
* of the VDDL square wave at ss, 0 C. The next three launches bring FB, then REF, then KILL last with a 60 ns
* ramp, for the clear against the set gates' switching levels, and the last brings KILL last with a fast edge.
vref_race ref_race_source 0 pwl(0n {vdd} 300n {vdd} 301n 0 434n 0 435n {vdd} 500n {vdd} 501n 0 634n 0 635n {vdd}
+ 700n {vdd} 701n 0 834n 0 835n {vdd} 900n {vdd} 901n 0 1034n 0 1035n {vdd} 1100n {vdd} 1101n 0 1230n 0
+ 1290n {vdd} 1300n {vdd} 1301n 0 1420n 0 1421n {vdd} 1500n {vdd} 1501n 0 1620n 0 1621n {vdd} 1700n {vdd}
+ 1701n 0 1834n 0 1835n {vdd})
vfb_race fb_race_source 0 pwl(0n {vdd} 350.5n {vdd} 351.5n 0 436n 0 437n {vdd} 550.5n {vdd} 551.5n 0 642n 0
+ 643n {vdd} 750.5n {vdd} 751.5n 0 860n 0 861n {vdd} 950.5n {vdd} 951.5n 0 1034n 0 1094n {vdd} 1150.5n {vdd}
+ 1151.5n 0 1220n 0 1221n {vdd} 1350.5n {vdd} 1351.5n 0 1430n 0 1431n {vdd} 1550.5n {vdd} 1551.5n 0 1625n 0
+ 1626n {vdd} 1750.5n {vdd} 1751.5n 0 1836n 0 1837n {vdd})
vkill_race kill_race_source 0 pwl(0n 0 350n 0 351n {vdd} 410n {vdd} 411n 0 550n 0 551n {vdd} 610n {vdd} 611n 0
+ 750n 0 751n {vdd} 810n {vdd} 811n 0 950n 0 951n {vdd} 1010n {vdd} 1011n 0 1150n 0 1151n {vdd} 1210n {vdd}
+ 1211n 0 1350n 0 1351n {vdd} 1442n {vdd} 1443n 0 1550n 0 1551n {vdd} 1630n {vdd} 1690n 0 1750n 0 1751n {vdd}
+ 1810n {vdd} 1811n 0)
rref_race ref_race_source ref_race 1k
rfb_race fb_race_source fb_race 1k
rkill_race kill_race_source kill_race 1k
rrun_race run_source run_race 1k
cref_race ref_race 0 26f
cfb_race fb_race 0 26f

* second detector with its own pump and bias, output held at the well voltage
xdetector_race ref_race fb_race kill_race run_race up_race upb_race dn_race dnb_race vdda 0 phase_detector
vbias_race_supply bias_race_supply 0 {vdd}
ibias_race bias_race_supply ibias_race 1u
rbias_race bias_race_supply ibias_race 100meg
xbias_race ibias_race nbias_race pbias_race vdda 0 bias
xpump_race up_race upb_race dn_race dnb_race upok acquire race_out nbias_race pbias_race vdda 0 charge_pump
vrace_hold race_out 0 {vwell}

* loop filter from kit devices
xc1a c1 0 sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1b c1 0 sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xc1c c1 0 sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55
xr1 c1 ra 0 sky130_fd_pr__res_high_po w=0.35 l=49.2
xr2 ra rb 0 sky130_fd_pr__res_high_po w=0.35 l=49.2
xr3 rb rc 0 sky130_fd_pr__res_high_po w=0.35 l=49.2
xr4 rc c2 0 sky130_fd_pr__res_high_po w=0.35 l=49.2
xc2a c2 0 sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8
xc2b c2 0 sky130_fd_pr__cap_mim_m3_1 w=25.8 l=25.8
.ic v(c1)={vwell} v(ra)={vwell} v(rb)={vwell} v(rc)={vwell} v(c2)={vwell}

* second pump with its output held at the well voltage
* UP and DN close for 40 ns each with ACQUIRE low, for the current match, and again with ACQUIRE high, for the
* boost. UP then closes for 20 ns while UPOK is low.
vup_probe up_probe_source 0 pwl(0 0 60n 0 60.2n {vdd} 100n {vdd} 100.2n 0 220n 0 220.2n {vdd} 260n {vdd} 260.2n 0
+ 380n 0 380.2n {vdd} 400n {vdd} 400.2n 0)
vupb_probe upb_probe_source 0 pwl(0 {vdd} 60n {vdd} 60.2n 0 100n 0 100.2n {vdd} 220n {vdd} 220.2n 0 260n 0
+ 260.2n {vdd} 380n {vdd} 380.2n 0 400n 0 400.2n {vdd})
vdn_probe dn_probe_source 0 pwl(0 0 140n 0 140.2n {vdd} 180n {vdd} 180.2n 0 300n 0 300.2n {vdd} 340n {vdd} 340.2n 0)
vdnb_probe dnb_probe_source 0 pwl(0 {vdd} 140n {vdd} 140.2n 0 180n 0 180.2n {vdd} 300n {vdd} 300.2n 0 340n 0
+ 340.2n {vdd})
vacquire_probe acquire_probe_source 0 pwl(0 0 200n 0 201n {vdd} 360n {vdd} 361n 0)
vupok_probe upok_probe_source 0 pwl(0 {vdd} 360n {vdd} 361n 0)
rup_probe up_probe_source up_probe 1k
rupb_probe upb_probe_source upb_probe 1k
rdn_probe dn_probe_source dn_probe 1k
rdnb_probe dnb_probe_source dnb_probe 1k
racquire_probe acquire_probe_source acquire_probe 1k
rupok_probe upok_probe_source upok_probe 10k
vdda_probe vdda_probe 0 {vdd}
xpump_probe up_probe upb_probe dn_probe dnb_probe upok_probe acquire_probe held nbias pbias vdda_probe 0 charge_pump
vhold held 0 {vwell}

.control
save i(vsense) i(vhold) i(vdda_probe) v(vdda) v(c1) v(ref) v(fb) v(up) v(dn) v(kill) v(upb_probe) v(up_race) v(dn_race)
tran 0.1n 2230n

* net charge per cycle in fC, from 10 ns after each launch
meas tran q1 integ i(vsense) from=430n to=630n
meas tran q2 integ i(vsense) from=630n to=830n
meas tran q3 integ i(vsense) from=830n to=1030n
meas tran q4 integ i(vsense) from=1030n to=1230n
meas tran q5 integ i(vsense) from=1230n to=1430n
meas tran q6 integ i(vsense) from=1430n to=1630n

* mean charge at each skew, then the zero of the straight-line fit
let skew = vector(3)*2 - 2
let charge = vector(3)
let charge[0] = (q1 + q2)*0.5e15
let charge[1] = (q3 + q4)*0.5e15
let charge[2] = (q5 + q6)*0.5e15
let slope = (charge[2] - charge[0])/(skew[2] - skew[0])
let intercept = mean(charge) - slope*mean(skew)
let offset_ns = abs(intercept/slope)
let charge_slope_fc_per_ns = slope
print offset_ns charge_slope_fc_per_ns

* UP and DN edges while RUN is low, and through the kill and the slow precharges
* RUN low must hold both outputs low, and each of the last three cycles must hold one UP and one DN pulse and no more.
let half = v(vdda)[0]/2
let up_edges = 0
let dn_edges = 0
let idle_edges = 0
let up_was = 0
let dn_was = 0
let i = 0
let points = length(time)
while i < points
  if v(up)[i] > half
    if up_was = 0
      if time[i] < 236e-9
        let idle_edges = idle_edges + 1
      end
      if time[i] > 1.63e-6
        let up_edges = up_edges + 1
      end
    end
    let up_was = 1
  else
    let up_was = 0
  end
  if v(dn)[i] > half
    if dn_was = 0
      if time[i] < 236e-9
        let idle_edges = idle_edges + 1
      end
      if time[i] > 1.63e-6
        let dn_edges = dn_edges + 1
      end
    end
    let dn_was = 1
  else
    let dn_was = 0
  end
  let i = i + 1
end

* UP and DN edges of the second detector between each late clear and the next falling edges
let race_edges = 0
let race_up_was = 0
let race_dn_was = 0
let i = 0
while i < points
  let phase = time[i]*1e9 - 400 - 200*floor((time[i]*1e9 - 400)/200)
  let counted = 0
  if time[i] > 400e-9
    if time[i] < 1800e-9
      if phase > 5
        if phase < 95
          let counted = 1
        end
      end
    end
  end
  if v(up_race)[i] > half
    if race_up_was = 0
      let race_edges = race_edges + counted
    end
    let race_up_was = 1
  else
    let race_up_was = 0
  end
  if v(dn_race)[i] > half
    if race_dn_was = 0
      let race_edges = race_edges + counted
    end
    let race_dn_was = 1
  else
    let race_dn_was = 0
  end
  let i = i + 1
end
let late_clear_pulses = race_edges
let extra_pulses = up_edges + dn_edges - 6 + late_clear_pulses
let run_low_pulses = idle_edges
print run_low_pulses late_clear_pulses extra_pulses

* reset overlap at zero skew, against the pump's switching
meas tran overlap_start when v(dn)=half rise=1 from=1030n
meas tran overlap_end when v(dn)=half fall=1 from=1030n
let reset_overlap_ns = (overlap_end - overlap_start)*1e9
print reset_overlap_ns

* UP width of the killed cycle
meas tran kill_up_rise when v(up)=half rise=1 from=1630n
meas tran kill_up_fall when v(up)=half fall=1 from=1630n
let kill_up_ns = (kill_up_fall - kill_up_rise)*1e9
print kill_up_ns

* pump currents with the output held, 3 to 8 ns after each switch closes
meas tran i_up avg i(vhold) from=63n to=68n
meas tran i_down avg i(vhold) from=143n to=148n
let up_down_mismatch_pct = 200*abs(abs(i_up) - abs(i_down))/(abs(i_up) + abs(i_down))
let up_current_ua = abs(i_up)*1e6
let down_current_ua = abs(i_down)*1e6
print up_down_mismatch_pct up_current_ua down_current_ua

* pump switching, from the UP edge to 90% of the up current
meas tran up_edge when v(upb_probe)=half fall=1
let switched_level = 0.9*i_up
meas tran up_switched when i(vhold)=switched_level cross=1 from=60n to=70n
let pump_switch_ns = (up_switched - up_edge)*1e9
print pump_switch_ns

* boost trip, where the held current passes the base current and half the boost
meas tran i_up_boosted avg i(vhold) from=252n to=258n
meas tran i_down_boosted avg i(vhold) from=332n to=338n
let up_trip_level = (i_up + i_up_boosted)/2
let down_trip_level = (i_down + i_down_boosted)/2
meas tran up_trip when i(vhold)=up_trip_level cross=1 from=221n to=260n
meas tran down_trip when i(vhold)=down_trip_level cross=1 from=301n to=340n
let up_boost_trip_ns = up_trip*1e9 - 220
let down_boost_trip_ns = down_trip*1e9 - 300
let up_boost_ua = abs(i_up_boosted - i_up)*1e6
let down_boost_ua = abs(i_down_boosted - i_down)*1e6
print up_boost_trip_ns down_boost_trip_ns up_boost_ua down_boost_ua

* UP blocked while UPOK is low
meas tran i_blocked avg i(vhold) from=383n to=398n
let blocked_up_na = abs(i_blocked)*1e9
print blocked_up_na

* pump supply current while idle
meas tran i_pump avg i(vdda_probe) from=20n to=55n
let pump_supply_ua = abs(i_pump)*1e6
print pump_supply_ua
.endc
.end
