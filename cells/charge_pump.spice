* Current-steering charge pump

.subckt charge_pump UP UPB DN DNB UPOK ACQUIRE OUT NBIAS PBIAS VDDA VSS

* The follower's and the regulator's loops close here, on the core's pins, so that the stability bench can open them.
xcore UP UPB DN DNB UPOK ACQUIRE OUT NBIAS PBIAS VDDA VSS DUMMY DUMMY COPY_SENSE COPY_SENSE pump_core
.ends charge_pump

* pump core with both amplifier loops open
.subckt pump_core UP UPB DN DNB UPOK ACQUIRE OUT NBIAS PBIAS VDDA VSS DUMMY FOLLOW_INPUT COPY_SENSE REGULATE_INPUT

* down branch
xdown_source DOWN_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1.4 uA, 1.4 times the 2/2 um bias diode
xdown_switch OUT DN DOWN_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, for little charge injection
xdown_dump DUMMY DNB DOWN_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy of the down branch
* The copy's drain is regulated to V(OUT), so the up current follows the down current
* also where the down source leaves saturation near 0.05 V.
xcopy_source COPY_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ separate instance, matched to the down source
xcopy_switch COPY_SENSE VDDA COPY_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stands in for the closed down switch
xcopy_cascode UP_GATE REGULATE COPY_SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts the regulator's output near its mirror node at 0.05 V, where a millivolt of offset costs 2% of current
xup_diode UP_GATE UP_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, so the up source's other drain voltage leaves the currents within 1.2% at every corner (detector bench)

* drain regulation of the copy
xregulate_tail REGULATE_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from PBIAS
xregulate_in_out REGULATE_MIRROR OUT REGULATE_TAIL VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ standard threshold lifts the tail, so the output reaches the 1.04 V it needs at 0.40 V and ss_cold
xregulate_in_sense REGULATE REGULATE_INPUT REGULATE_TAIL VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregulate_load_diode REGULATE_MIRROR REGULATE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xregulate_load REGULATE REGULATE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xregulate_cap REGULATE VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ dominant pole of the regulation loop

* up branch
* Both up switches work as source followers from a gate at 0 V, so the up source's drain stays put whichever way it steers.
xup_source UP_TAIL UP_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ separate instance, matched to the diode
xup_switch UP_PASS UPB UP_TAIL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_dump DUMMY UP UP_TAIL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_block OUT UPOK UP_PASS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ opens while UPOK is low; the up current then stalls in the switch

* dummy node follower
* Near 0.05 V the down source leaves saturation and loads the dummy node with tens of kilohms, so the follower
* has no loop gain there. The node then settles at V(OUT) by itself, where the down source sinks the copied up current.
xfollow_tail FOLLOW_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from PBIAS
xfollow_in_out FOLLOW_MIRROR OUT FOLLOW_TAIL VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_in_dummy DUMMY FOLLOW_INPUT FOLLOW_TAIL VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_load_diode FOLLOW_MIRROR FOLLOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so the output device keeps most of its current at 0.05 V
xfollow_load DUMMY FOLLOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_cap DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds the dummy node through short one-sided pulses

* boost timer
* It runs while UP or DN is high and ACQUIRE enables it, and resets once both are low or ACQUIRE is low.
xtimer_reset_up TIMER_RESET UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_reset_down TIMER DN TIMER_RESET VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_hold TIMER ACQUIRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps the timer reset through a DN held high by a stopped clock
xtimer_start_up TIMER UP TIMER_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_start_down TIMER DN TIMER_FOOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_enable TIMER_FOOT ACQUIRE TIMER_STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_starve TIMER_STARVE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from NBIAS
xtimer_cap TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ boost arrives 13 to 15 ns into a pulse at tt, 11 to 20 ns over the corners and crossings (detector bench)
xtrip_n TRIP TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrip_p TRIP TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrip_b_n TRIP_B TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrip_b_p TRIP_B TRIP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* boost sources beside the base sources
* They feed the base sources' tails, so the switches steer them with the base current and no node floats at lock.
xboost_up_source BOOST_UP_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA from PBIAS
xboost_up_switch UP_TAIL TRIP_B BOOST_UP_TAIL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off with 1.9 V across at ff_hot, L = 0.5 um leaks 0.02 pA and L = 0.15 um leaks 2 nA
xboost_down_source BOOST_DOWN_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from NBIAS
xboost_down_switch DOWN_TAIL TRIP BOOST_DOWN_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pump_core
