globodybias loop at code 8 from a well at 0 V

.include macro.inc

* code 8, EN after four cycles
.include stimulus.inc
.param code=8 enable_at=800n

.save v(VDDL) v(xdut.xreplica.ckl) v(xdut.xreplica.mux) v(VPW_REPLICA) v(WELL_TEST) v(xdut.c1) i(vdda_source)
.tran 1n 20.811u

.control
run
let cycles = 104
let first = 5
.include measure_loop.inc
.endc
.end
