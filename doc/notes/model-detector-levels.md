# Model detector run with C1 jumping between levels

The model bench's first detector run forced C1 to a new level in each cycle (the limit's knee from 0.30 to 0.42 V, the pump's low end from 0 to 0.14 V) and read the charge per cycle at each. The charges did not repeat: two cycles at the same level and skew read 97 and 79 fC at 0.14 V, and -9 and +8 fC at 0.10 V, and the limit's knee was not monotonic. The pump's dummy-node follower and copy regulator take longer than a cycle to settle after C1 jumps by 0.1 V or more, so one settling cycle is not enough, and the forced-well runs, whose steps move C1 by 30 to 40 mV, are the cleaner source.

The detector run now keeps C1 at 0.2 V and measures only the reset pulse and the boost (cycles at +/-20 and +/-40 ns with and without ACQUIRE). The pump's currents and offset come from the forced-well runs. The limit is taken as a sharp gate at its trip point, and the pump's fall-off near 0 V is left out of the model, which the datasheet states.

A second attempt put the real well limit in the forced-well run at tt. It read a zero-charge well of 152.7 mV against 202.8 mV with the limit open, at a delay 22% long: UP was blocked over most of the steps, and the likely cause, a limit reference that stays down at the deck's operating point, was not checked further. The reference run keeps the limit open, as the trim's readings do.
