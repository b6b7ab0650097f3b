globodybias loop at code 8 from a well at 0 V

.include macro.inc

* code 8, EN after four cycles
.include stimulus.inc
.param code=8 enable_at=800n

.option klu
.save v(VDDL) v(VDDA) v(xdut.ckl) v(xdut.mux) v(xdut.run) v(LOCK) v(WELL) v(WELL_TEST) v(xdut.c1) v(xdut.pwr) i(vdda_source)
.tran 1n 22.011u 0 0.5n

.control
run
let start = 0
let cycles = 110
let first = 5
let quiet_needed = 20
.include measure_loop.inc
.endc
.end
