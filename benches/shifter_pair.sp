* Level-shifter pair delay match

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.options num_threads=1
.include ../cells/shifter_pair.spice
.param vdd=1.8 vddl=0.55

* supplies
vdda VDDA 0 {vdd}
vddl VDDL 0 {vddl}

* CKL and MUX get identical 1 ns edges, high from 20 to 120 ns and from 220 to 320 ns, and their complements
vckl CKL_SOURCE 0 pwl(0 0 20n 0 21n {vddl} 120n {vddl} 121n 0 220n 0 221n {vddl} 320n {vddl} 321n 0)
vckl_n CKL_N_SOURCE 0 pwl(0 {vddl} 20n {vddl} 21n 0 120n 0 121n {vddl} 220n {vddl} 221n 0 320n 0 321n {vddl})
vmux MUX_SOURCE 0 pwl(0 0 20n 0 21n {vddl} 120n {vddl} 121n 0 220n 0 221n {vddl} 320n {vddl} 321n 0)
vmux_n MUX_N_SOURCE 0 pwl(0 {vddl} 20n {vddl} 21n 0 120n 0 121n {vddl} 220n {vddl} 221n 0 320n 0 321n {vddl})
rckl CKL_SOURCE CKL 1k
rckl_n CKL_N_SOURCE CKL_N 1k
rmux MUX_SOURCE MUX 1k
rmux_n MUX_N_SOURCE MUX_N 1k

* CKL and MUX each carry the gates of one complement inverter, as in the replica
xckl_load_p CKL_LOAD CKL VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xckl_load_n CKL_LOAD CKL 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmux_load_p MUX_LOAD MUX VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmux_load_n MUX_LOAD MUX 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* shifters, each output loaded as in the macro
xshifters CKL CKL_N MUX MUX_N REF FB VDDA 0 shifter_pair
cref REF 0 30f
cfb FB 0 30f

.control
save v(vdda) v(vddl) v(ckl) v(mux) v(ref) v(fb)
tran 0.02n 400n

* second falling edge, from each input's midpoint to its output's midpoint
let input_half = v(vddl)[0]/2
let output_half = v(vdda)[0]/2
meas tran ckl_fall when v(ckl)=input_half fall=2
meas tran mux_fall when v(mux)=input_half fall=2
meas tran ref_fall when v(ref)=output_half fall=2
meas tran fb_fall when v(fb)=output_half fall=2
let ref_delay_ns = (ref_fall - ckl_fall)*1e9
let fb_delay_ns = (fb_fall - mux_fall)*1e9
let delay_difference_ns = ref_delay_ns - fb_delay_ns
print ref_delay_ns fb_delay_ns delay_difference_ns
.endc
.end
