* Wilson level shifter

.subckt level_shifter IN INB OUT VDDL VDDA VSS

* input pair
xinput MIRROR IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ 1.5 uA at ss, 0 C, 0.52 V; short L gives the most current per gate area
xinput_b SHIFTED INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45 $ matches the input device

* Wilson mirror
xdiode GATE GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, because two stacked gate drops must fit in 1.62 V at ss, 0 C
xmirror MIRROR GATE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow SHIFTED MIRROR GATE VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the mirror, so the shifted node rises with twice the input current

* output buffer
xbuffer_n1 SHIFTED_B SHIFTED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low trip point, because the mirror charges the shifted node more slowly than the input device discharges it
xbuffer_p1 SHIFTED_B SHIFTED VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer_n2 OUT SHIFTED_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives about 30 fF
xbuffer_p2 OUT SHIFTED_B VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends level_shifter
