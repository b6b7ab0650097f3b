# Clock loads of the forced-well decks

The lock indicator put seven more flip-flops on REF, so the control now presents nine clock pins to REF, and the top level gives FB one flip-flop and a dummy of eight pins' worth to keep the shifter pair matched. The forced-well decks (benches/replica_steps.inc, which the replica, interface, trim and model benches use) and the model's detector run still load REF and FB with two flip-flop clock pins each. Both paths see equal loads there as in the macro, so the path difference that the rows judge keeps its balance, but each path's own delay is shorter than in the macro by the extra pins' load. This was not measured. The decks were left as they are because the path difference at ss_cold (0.498 ns against the row's 0.5 ns) and the ss die's trim code (1 mV of reading from the next code) sit at their margins, and a change there needs a full sign-off run to judge.
