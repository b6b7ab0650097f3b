* well limit start-up and trip point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.include ../cells/well_limit.spice
.include ../cells/bias.spice

.param vdd=1.8 vddl=0.55
.csparam half_supply={vdd/2}

* supplies ramp from 0 V in 1 us
* The bias cell has its own source, so that the limit's current reads alone.
vdda VDDA 0 PWL(0 0 1u {vdd})
vdda_bias VDDA_BIAS 0 PWL(0 0 1u {vdd})

* 1 uA bias with a mirror's output resistance
vbias_supply BIAS_SUPPLY 0 {vdd}
ibias BIAS_SUPPLY IBIAS 1u
rbias BIAS_SUPPLY IBIAS 100meg
xbias IBIAS NBIAS PBIAS VDDA_BIAS 0 bias

* C1 through 10 kohm onto one filter unit
* Cross the trip point at 0.5 mV/us both ways, then once at 0.1 V/us, the boosted pump's slew.
vc1 C1_SOURCE 0 PWL(0 0.36 20u 0.36 30u 0.38 70u 0.40 80u 0.40 120u 0.38 121u 0.30 122u 0.30 124u 0.50)
rc1 C1_SOURCE C1 10k
xc1 C1 0 sky130_fd_pr__cap_mim_m3_1 w=28.55 l=28.55

* limit
xlimit C1 UPOK NBIAS PBIAS VDDA 0 well_limit

* the charge pump's four gates on UPOK
xload_invert_n UPOK_B UPOK 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_invert_p UPOK_B UPOK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xload_gate_n 0 UPOK 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xload_gate_p VDDA UPOK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.tran 5n 126u
.control
run

* reference after the ramp
meas tran reference avg v(xlimit.limit_ref) from=15u to=20u
meas tran limit_current avg i(vdda) from=15u to=20u
let reference_mv = 1000*reference
let supply_current_ua = -1e6*limit_current
echo "reference_mv = $&reference_mv"
echo "supply_current_ua = $&supply_current_ua"

* start-up time, from the start of the ramp to the last entry into 1% of the settled reference
let reference_error = abs(v(xlimit.limit_ref) - reference)
let band = 0.01*reference
meas tran start_time when reference_error=$&band cross=last from=0 to=20u
let start_us = 1e6*start_time
echo "start_us = $&start_us"

* trip point and hysteresis at 0.5 mV/us
meas tran trip_time when v(upok)=half_supply fall=1 from=30u to=70u
meas tran release_time when v(upok)=half_supply rise=1 from=80u to=120u
meas tran trip find v(c1) at=trip_time
meas tran release find v(c1) at=release_time
let trip_mv = 1000*trip
let hysteresis_mv = 1000*(trip - release)
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* trip point at 0.1 V/us
meas tran fast_time when v(upok)=half_supply fall=1 from=122u to=126u
meas tran fast_trip find v(c1) at=fast_time
let fast_trip_mv = 1000*fast_trip
echo "fast_trip_mv = $&fast_trip_mv"
.endc

.end
