globodybias well over four cycles at two maximum steps

.include macro.inc

* code 8, filter preset at 0.20 V, EN high from the operating point on
.include stimulus.inc
.param code=8 enabled=1 preset=0.2
.ic v(xdut.c1)={preset} v(xdut.c2)={preset}

.option klu
.save v(xdut.pwr) v(WELL) v(xdut.c1)

.control
tran 0.5n 0.81u
meas tran replica_coarse find v(xdut.pwr) at=0.8u
meas tran domain_coarse find v(WELL) at=0.8u

* Keep the coarse figures as variables, because the second run opens a new plot.
set replica_coarse_v = "$&replica_coarse"
set domain_coarse_v = "$&domain_coarse"
tran 0.25n 0.81u
meas tran replica_fine find v(xdut.pwr) at=0.8u
meas tran domain_fine find v(WELL) at=0.8u
let replica_step_mv = 1000 * abs($replica_coarse_v - replica_fine)
let domain_step_mv = 1000 * abs($domain_coarse_v - domain_fine)
let replica_well_mv = 1000 * replica_fine
echo "replica_well_mv = $&replica_well_mv"
echo "replica_step_mv = $&replica_step_mv"
echo "domain_step_mv = $&domain_step_mv"
.endc
.end
