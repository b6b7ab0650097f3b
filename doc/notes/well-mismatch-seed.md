# Mismatch seed in hand-run decks

A deck that includes a corner header and then adds its own `.option seed=N` gets the header's seed. ngspice warns "Multiple 'option seed' found" and keeps the first, so a 30-seed run built that way returned 30 identical samples (a pair of pfet_01v8 W 4 um, L 2 um gave a sigma of exactly 0). Setting `MC_MM_SWITCH=1` after the header does take effect.

For the hand-run mismatch figures of the well path, a copy of the tt header was made for each seed, with its own seed line and `MC_MM_SWITCH=1`. With that, the same pair gave a threshold sigma of 3.0 mV, and pfet_01v8 came out near 8.5 mV um and nfet_01v8 near 5 mV um (pairs of 8 to 64 um2). The sign-off's own sample runs set the seed themselves and are not affected.
