globodybias power-up with EN low and no clock

.include macro.inc

* supplies ramp in 1 us, EN low and BCLK stopped throughout
.include stimulus.inc
.param ramp=1 ramp_time=1u clock_at=1 enable_at=1

.option klu
.save v(WELL) v(VPW) v(xdut.pwr) v(xdut.c1)
.tran 5n 10u

.control
run
meas tran well_max max v(WELL) from=0 to=10u
meas tran replica_well_max max v(xdut.pwr) from=0 to=10u
meas tran filter_max max v(xdut.c1) from=0 to=10u
let well_max_mv = 1000 * well_max
let replica_well_max_mv = 1000 * replica_well_max
let filter_max_mv = 1000 * filter_max
echo "well_max_mv = $&well_max_mv"
echo "replica_well_max_mv = $&replica_well_max_mv"
echo "filter_max_mv = $&filter_max_mv"
.endc
.end
