# Replica launch through the evaluate enable

EV is the evaluate enable of the six chains. A 64 um pfet_01v8_lvt, driven by its own inverter from BCLK, lifts EV on the rising clock edge, and the kill pulse pulls it low through an nfet_01v8 whose gate swings to VDDA. EV carries the gates of every precharge PMOS, of the six first-stage discharge devices and of the shared foot, about 0.9 pF in all. Between the edges a latch holds EV: an inverter makes EVB, and an nfet_01v8_lvt keeper on EVB holds EV low against the off current of the launch PMOS, about 6 uA at ff, 70 C.

CKL is the BCLK pin through an RC, and EV rises after CKL by the launch inverter and the launch PMOS. The delay d runs from CKL, so EV's lag is a fixed part of d that the well does not move.

| Corner, well at lock | EV after CKL, both at VDDL/2 | EV fall time at the kill |
|---|---|---|
| tt, 0.200 V | 2.2 ns | 0.37 ns |
| ss, 0 C, 0.52 V, 0.393 V | 5.5 ns | 0.41 ns |
| ff, 70 C, 0.58 V, 0.012 V | 1.2 ns | 0.44 ns |

The figures come from the replica delay deck in the run folder with the sign-off corner headers and the trim code of each process.

The first version made EV through a chain of four inverters, so its rising edge followed CKL by 39 ns at tt, and a later version made it a NAND of the clock and the kill. Both are gone.
