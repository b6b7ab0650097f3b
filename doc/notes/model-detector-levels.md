# Model detector run with C1 moving between levels

The model bench's first detector run set C1 to a new level in each cycle (the limit's knee from 0.30 to 0.42 V, the pump's low end from 0 to 0.14 V) and read the charge per cycle at each. The charges did not repeat: two cycles at the same level and skew read 97 and 79 fC at 0.14 V, and -9 and +8 fC at 0.10 V, and the limit's knee was not monotonic. The bench wrote each level as two PWL points 2 and 5 ns into its cycle, so the source ramped linearly from one cycle's level to the next over the rest of the cycle, through the detector's pulses. A later run showed the same fault on ACQUIRE: its last boosted cycle (-40 ns) read -55 fC, the charge without the boost, because ACQUIRE was already ramping down to the next cycle's 0 V.

Each level now holds from 2 to 195 ns into its cycle and moves in the last 7 ns. By then the detector run had already been cut to the reset pulse, the boost and the lock timer at 0.2 V. The pump's low end is read instead from a second detector and pump that charge the real loop filter from 0 V with the boost on and FB 40 ns late in every cycle, as the acquisition meets it, and the limit is taken as a sharp gate at its trip point.

A second attempt put the real well limit in the forced-well run at tt. It read a zero-charge well of 152.7 mV against 202.8 mV with the limit open, at a delay 22% long. UP was blocked over most of the steps, and the cause was not looked into further. The reference run keeps the limit open, as the trim's readings do.
