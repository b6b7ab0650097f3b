# Lock count of a loop that has not settled

The loop bench at tt, code 8, from a 0 V well, first printed a lock count of 101 cycles with a delay error of 1.99% over the last 20 cycles. The count came from a scan back from the last cycle for completions within 1 ns of the mean of the last 20. The last cycle itself was outside that band, so the scan never started and the count read one past the run, below the 150-cycle limit.

A loop whose last cycle is more than 1 ns from the settled mean, or whose mean is more than 4% from 100 ns, now reads 1000 cycles, and the bench prints the spread of the last 20 cycles as `settled_spread_ns`. A test on a known waveform that alternates between 99 and 103 ns checks it.

The loop at tt therefore has not locked within 1 ns after 100 cycles. Why it still moves is not found yet. Candidates are the pump's boost, which acts on any pulse longer than about 10 ns, and the well driver's overshoot after large steps (see the note on the driver's slew).
