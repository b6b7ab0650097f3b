globodybias with a code far too long, from a well preset at 0.30 V

.include macro.inc

* code 15, filter preset at 0.30 V, EN rising at once, so the boost drives C1 into the limit
.include stimulus.inc
.param code=15 enable_at=0.1n preset=0.3
.ic v(xdut.c1)={preset} v(xdut.c2)={preset}

.option klu
.save v(WELL) v(VPW) v(xdut.pwr) v(xdut.c1) v(xdut.run) v(VDDA)
.tran 1n 6.01u 0 0.5n

.control
run
meas tran analog_supply avg v(VDDA) from=0 to=5n
let half_analog = analog_supply / 2
meas tran run_rise when v(xdut.run)=$&half_analog rise=1
meas tran filter_at_run find v(xdut.c1) at=$&run_rise
meas tran well_max max v(WELL) from=0 to=6u
meas tran replica_well_max max v(xdut.pwr) from=0 to=6u
meas tran filter_max max v(xdut.c1) from=0 to=6u
meas tran well_end avg v(WELL) from=5u to=6u
let preset_drop_mv = 1000 * (0.3 - filter_at_run)
let well_max_mv = 1000 * well_max
let replica_well_max_mv = 1000 * replica_well_max
let filter_max_mv = 1000 * filter_max
let well_end_mv = 1000 * well_end
echo "preset_drop_mv = $&preset_drop_mv"
echo "well_max_mv = $&well_max_mv"
echo "replica_well_max_mv = $&replica_well_max_mv"
echo "filter_max_mv = $&filter_max_mv"
echo "well_end_mv = $&well_end_mv"
.endc
.end
