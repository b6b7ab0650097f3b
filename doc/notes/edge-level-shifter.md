# Level shifter at ss, 0 C

## Wilson mirror out of headroom

With pfet_01v8 in the Wilson mirror, the shifted node never crossed the buffer's trip point at ss, 0 C, VDDA 1.62 V. The diode and the output device of the mirror are stacked, and two pfet_01v8 gate drops (about 1 V each at that corner) do not fit in 1.62 V, so the mirror delivered about 0.15 µA. The mirror now uses pfet_01v8_lvt.

## Keeper fought the input device

A long-channel keeper on the shifted node (W 0.42 µm, L 6 µm) sourced about 1 µA at ss, 0 C, which is more than the lvt input device sinks at 0.52 V, so the node stuck high. The keeper was removed. It is not needed, because the first buffer stage's PMOS sees the same gate voltage as the mirror diode, whose current decays to leakage once the node has risen.

## Slow rising edge

The rising delay was 36 ns against 32 ns falling at ss, 0 C, 0.52 V. The input devices were widened to 16 µm, the mirror gives the shifted node twice the input current (diode and output device 4 µm, mirror device 2 µm), and the first buffer stage trips low. The delays are now 19.2 ns rising and 18.4 ns falling at that corner, and 2.3 ns and 3.3 ns at tt.

## Drivers

nfet_01v8_lvt gives about 0.1 µA per µm at 0.52 V and 0 C at ss, nine times less than pfet_01v8_lvt. VDDL inverters that drive the shifter's 16 µm inputs need NMOS several times wider than the PMOS (the testbench uses 48 µm against 8 µm).
