* Replica cell: clock high time, kill delay and code 8 delay

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.include ../cells/replica.spice
.param vdd=1.8 vddl=0.55 well=0.2

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* beat clock at 5 MHz, high at the start so that the first kill precharges the chain before the first launch
vclock BCLK_SOURCE 0 pulse({vddl} 0 10n 1n 1n 99n 200n)
rclock BCLK_SOURCE BCLK 1k

* REF, the shifter's copy of the clock, 14 ns behind it
vref REF 0 pulse({vdd} 0 24n 1n 1n 99n 200n)

* code 8
vtrim3 TRIM3 0 {vdd}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
vtrim3_n TRIM3_N 0 0
vtrim2_n TRIM2_N 0 {vdd}
vtrim1_n TRIM1_N 0 {vdd}
vtrim0_n TRIM0_N 0 {vdd}

* bias diode fed with 1 uA
ibias VDDA NBIAS 1u
xbias NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica well held through 200 ohm on its decoupling capacitor
vwell WELL_SOURCE 0 {well}
rwell WELL_SOURCE PWR 200
xwell_cap PWR 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* replica, each output loaded about as the macro loads it
xreplica BCLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N TRIM3_N CKL CKL_N MUX MUX_N REF KILL NBIAS VDDL VDDA 0
+ PWR replica
cckl CKL 0 30f
cckl_n CKL_N 0 30f
cmux MUX 0 30f
cmux_n MUX_N 0 30f
ckill KILL 0 30f

.control
save v(vddl) v(vdda) v(ckl) v(mux) v(kill)
tran 0.1n 560n

* second launch at 310 ns, its clock fall at 410 ns
let half = v(vddl)[0] / 2
meas tran ckl_rise when v(ckl)=half rise=2
meas tran ckl_fall when v(ckl)=half fall=3
let ckl_high_ns = (ckl_fall - ckl_rise) * 1e9
print ckl_high_ns

* kill, read at the kill pulse's rise where it comes before the end of the run
let half_analog = v(vdda)[0] / 2
let kill_rise = 0
meas tran kill_rise when v(kill)=half_analog rise=1 from=400n
if kill_rise > ckl_fall
  let kill_delay_ns = (kill_rise - ckl_fall) * 1e9
  print kill_delay_ns
end

* The delay is read only where MUX falls before the kill, which a 0.20 V well gives at tt.
let mux_fall = 0
meas tran mux_fall when v(mux)=half fall=1 from=300n to=540n
if mux_fall > ckl_rise
  let delay_ns = (mux_fall - ckl_rise) * 1e9
  print delay_ns
end
.endc
.end
