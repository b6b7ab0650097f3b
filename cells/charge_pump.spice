* Current-steering charge pump

.subckt charge_pump UP UPB DN DNB UPOK OUT NBIAS PBIAS VDDA VSS

* UP blocked by the well limit
xupok_invert_n UPOK_B UPOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xupok_invert_p UPOK_B UPOK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_gate_na UP_ON_N UP UP_GATE_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_gate_nb UP_GATE_MID UPOK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_gate_pa UP_ON_N UP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_gate_pb UP_ON_N UPOK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_gate_b_na UP_ON UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_gate_b_nb UP_ON UPOK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_gate_b_pa UP_GATE_B_MID UPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xup_gate_b_pb UP_ON UPOK_B UP_GATE_B_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* The down path goes through the same gates with fixed inputs, so both pulses see
* equal delays and edges.
xdown_gate_na DN_ON_N DN DOWN_GATE_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_gate_nb DOWN_GATE_MID VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_gate_pa DN_ON_N DN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_gate_pb DN_ON_N VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_gate_b_na DN_ON DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_gate_b_nb DN_ON VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_gate_b_pa DOWN_GATE_B_MID DNB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xdown_gate_b_pb DN_ON VSS DOWN_GATE_B_MID VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* down branch
xdown_source DOWN_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 1.4 uA from NBIAS
xdown_to_out OUT DN_ON DOWN_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, for little charge injection
xdown_to_dummy DUMMY DN_ON_N DOWN_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy of the down branch
* The copy's drain is regulated to V(OUT), so the up current follows the down
* current also where the down stack is squeezed near 0.05 V.
xcopy_source COPY_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=2 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ separate instance, matched to the down source
xcopy_switch COPY_SENSE VDDA COPY_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stands in for the closed down switch
xcopy_cascode UP_GATE REGULATE COPY_SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and low threshold, so its gate stays within the output range of the regulator
xup_diode UP_GATE UP_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain regulation of the copy
xregulate_tail REGULATE_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA from PBIAS
xregulate_in_out REGULATE_MIRROR OUT REGULATE_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregulate_in_sense REGULATE COPY_SENSE REGULATE_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xregulate_load_diode REGULATE_MIRROR REGULATE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to sit near the regulated gate voltage at the low end
xregulate_load REGULATE REGULATE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xregulate_cap REGULATE VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ dominant pole of the regulation loop

* up branch
xup_source UP_TAIL UP_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ separate instance, matched to the diode
xup_to_out OUT UP_ON_N UP_TAIL VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in saturation, so it also cascodes the source
xup_to_dummy DUMMY UP_ON UP_TAIL VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy node follower
xfollow_tail FOLLOW_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA from PBIAS
xfollow_in_out FOLLOW_MIRROR OUT FOLLOW_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_in_dummy DUMMY DUMMY FOLLOW_TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_load_diode FOLLOW_MIRROR FOLLOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_load DUMMY FOLLOW_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_cap DUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ holds the dummy node through short one-sided pulses

* up boost after about 10 ns
xup_timer_reset UP_TIMER UP_ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_timer_switch UP_TIMER UP_ON UP_TIMER_STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_timer_starve UP_TIMER_STARVE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from NBIAS
xup_timer_cap UP_TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 10 ns to the trip point
xup_timer_buffer1_n UP_BOOST UP_TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_timer_buffer1_p UP_BOOST UP_TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_timer_buffer2_n UP_BOOST_N UP_BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xup_timer_buffer2_p UP_BOOST_N UP_BOOST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xup_boost_source UP_BOOST_TAIL PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA from PBIAS
xup_boost_switch OUT UP_BOOST_N UP_BOOST_TAIL VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* down boost after about 10 ns
xdown_timer_reset DOWN_TIMER DN_ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_timer_switch DOWN_TIMER DN_ON DOWN_TIMER_STARVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_timer_starve DOWN_TIMER_STARVE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from NBIAS
xdown_timer_cap DOWN_TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 $ about 10 ns to the trip point
xdown_timer_buffer1_n DOWN_BOOST DOWN_TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdown_timer_buffer1_p DOWN_BOOST DOWN_TIMER VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdown_boost_source DOWN_BOOST_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA from NBIAS
xdown_boost_switch OUT DOWN_BOOST DOWN_BOOST_TAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends charge_pump
