* Lock timer

.subckt lock_timer UP DN LONG NBIAS VDDA VSS

* reset while UP and DN are both low
xreset_up TIMER_RESET UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, recharges TIMER in the 100 ns between pulses
xreset_down TIMER DN TIMER_RESET VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; an UP pulse also discharges the node between the pair, so it trips 0.8 ns after a DN pulse

* discharge while either is high
* The starve device sits under the switches with its source on VSS, so its gate charge stays put and NBIAS
* sees no kick. Its drain shares TIMER's charge as a pulse starts and takes about 0.45 V off TIMER at once at tt.
xstart_up TIMER UP TIMER_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, for the least load on UP
xstart_down TIMER DN TIMER_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to the UP switch, so both outputs see the same load
xstarve TIMER_FOOT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, a copy of the bias diode
xtimer_cap TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3 $ LONG 4.5 ns into an UP pulse and 3.7 ns into a DN pulse at tt (lock timer bench)

* LONG once TIMER falls past the inverter's threshold
xlong_n LONG TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, for the least load on TIMER
xlong_p LONG TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS, for like edges into the control's gate inputs
.ends lock_timer
