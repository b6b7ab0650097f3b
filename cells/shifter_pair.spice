* level-shifter pair

.subckt shifter_pair CKL CKL_N MUX MUX_N REF FB VDDA VSS

* input row
* The four input devices share one row, interdigitated finger by finger, with a dummy finger at each end.
xinput_dummy_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_input REF_MIRROR CKL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.3 uA at ss, 0 C, 0.52 V; L 0.5 um carries six times the current per um of L 0.15 um there
xref_input_b REF_SHIFTED CKL_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches the input device, so CKL_N and MUX_N load their inverters as CKL and MUX load theirs
xfb_input FB_MIRROR MUX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfb_input_b FB_SHIFTED MUX_N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinput_dummy_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wilson mirrors
* Near-minimum devices keep the mirror's nodes light. The delay, not the PMOS threshold, sets the pair's mismatch,
* so wider or longer devices here made the delay difference of the two shifters worse.
xmirror_dummy_left VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_diode REF_GATE REF_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low threshold, because two stacked gate drops must fit in 1.62 V at ss, 0 C
xref_mirror REF_MIRROR REF_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unity ratio balances the rising and falling delays
xref_follow REF_SHIFTED REF_MIRROR REF_GATE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_diode FB_GATE FB_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_mirror FB_MIRROR FB_GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfb_follow FB_SHIFTED FB_MIRROR FB_GATE VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmirror_dummy_right VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
xref_buffer_n1 REF_SHIFTED_B REF_SHIFTED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_buffer_p1 REF_SHIFTED_B REF_SHIFTED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xref_buffer_n2 REF REF_SHIFTED_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 30 fF
xref_buffer_p2 REF REF_SHIFTED_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_buffer_n1 FB_SHIFTED_B FB_SHIFTED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_buffer_p1 FB_SHIFTED_B FB_SHIFTED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb_buffer_n2 FB FB_SHIFTED_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_buffer_p2 FB FB_SHIFTED_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends shifter_pair
