# Device bypass and the synchroniser

`.option klu bypass=1` was tried on the whole first-cut macro to cut the CPU of its long runs. On 13 beat cycles at the ss process, 0 C (the deck that `signoff sim` wrote for the loop bench, rerun by hand with the ss, 0 C models and the diode left in), the second synchroniser flip-flop took its input on a falling edge of REF: RUN rose at 984.5 ns, 100 ns before the rising edge that should have set it. The same deck with `klu` alone, and with neither option, set RUN at 1081 ns, on the rising edge. The two flip-flops alone, driven by a clock of the same edges, clocked right with and without bypass, so the fault needs the large circuit, whose steps around the edge are set elsewhere and whose quiet devices bypass skips.

On 10 cycles of the loop deck at tt, `klu` alone took 99.7 s of CPU, `klu bypass=1` 101.9 s and the default sparse solver 156 s. Bypass therefore bought nothing here. Every transient deck of the project uses `.option klu` and no bypass. KLU stays out of .ac and .noise decks.

The one-cycle RUN fall that the first cut's CI run showed at ss_cold was not reproduced in these runs. The loop and trim benches print `run_falls`, the number of times RUN falls after it first rises, which must be zero.

## Threads

The trimmed lock at ss_cold in the trim bench counted one RUN fall and locked 92 cycles after EN. The same deck rerun by hand with only its saved vectors changed counted no fall and locked after 90 cycles, and a third run on one thread also counted none. `signoff` runs its own decks on one thread, but the decks that the trim and ripple benches write ran on as many threads as ngspice found, and the order of the threads' sums differs between runs, so a long closed-loop run does not repeat. Every deck that those benches write now sets `num_threads=1`.
