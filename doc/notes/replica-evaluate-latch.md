# Evaluate latch too weak at ss, 0 C

## Failure

With the reset devices in place, the replica still completed in 151 ns at 5 MHz against 158 ns at 1 MHz at ss, 0 C, 0.495 V with a 0.393 V well. The latch that holds EV had a 0.42 um inverter, so after the kill EVB rose through its 0.42 um pfet_01v8_lvt and reached only 0.29 V by the next launch at 5 MHz, against the full 0.495 V at 1 MHz. The keeper that holds EV low then fought the launch PMOS less at 5 MHz, EV rose sooner, and the delay depended on the clock period.

## Fix

The latch inverter is now 2 um on both sides, so EVB settles within the precharge window and the keeper fights every launch alike. The delay at that corner is now 156.3 ns at 5 MHz and 155.9 ns at 1 MHz. The keeper that held EV high was dropped: EV stays high on its own between the clock edge and the kill, because nothing but off currents of a few picoamperes pulls it down, and the foot clamp and the low keeper both take their gate from EVB.
