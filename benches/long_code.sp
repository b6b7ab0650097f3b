globodybias with a code far too long, from a well at 0 V

.include macro.inc

* code 15, EN after four cycles
.include stimulus.inc
.param code=15 enable_at=800n

.save v(VPW_REPLICA) v(VPW) v(xdut.c1)
.tran 1n 15.01u

.control
run
meas tran well_max max v(VPW_REPLICA) from=0 to=15u
meas tran driver_max max v(VPW) from=0 to=15u
meas tran filter_max max v(xdut.c1) from=0 to=15u
let well_max_mv = 1000 * well_max
let driver_max_mv = 1000 * driver_max
let filter_max_mv = 1000 * filter_max
echo "well_max_mv = $&well_max_mv"
echo "driver_max_mv = $&driver_max_mv"
echo "filter_max_mv = $&filter_max_mv"
.endc
.end
