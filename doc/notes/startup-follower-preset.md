# Enable soon after a fast supply ramp

## Failure

With the supplies ramping from 0 V in 1 us, EN low, the clock starting 2.2 us after the ramp and EN rising four cycles later, the loop at tt (code 8) never started. When HOLD fell, PWR ran from 2 mV to about 0.21 V within half a microsecond while C1 and C2 were still at 0 V. The replica, briefly fast, completed early and the control cleared ACQUIRE. With the boost off and C1 at 0 V the pump's base current is nil (design note on the acquisition that ended at the floor), so C1 stayed at a few millivolts below 0 V, and only EN low could bring the boost back. The trim bench's lock at tt, started this way, read no lock (lock count 1000) and a replica-well peak of 214 mV in the first microsecond after EN, `signoff sim signoff/globodybias.toml trim --corner tt` on the circuit without the fix.

Every closed-loop bench had started from an operating point with EN low, where the follower has settled, and the power-up bench never raises EN.

## Cause

While HOLD is high the clamp holds PWR near 2 mV and the loop filter's switches hold C2 near 0 V, so the follower's first stage sees only a few millivolts across its pair. Its output STAGE1, the gate of the output sink, then creeps up from 0 V after power-up at about 30 mV/us, the pair's small-signal current into the Miller capacitor. In a hand run of the failing start at tt it was at 0.06 V at the end of the ramp and 0.14 V when EN rose 3 us later, against 0.71 V at the operating point with EN low. Released before STAGE1 was up, the sink was off and the 4.7 uA source slewed PWR upward until the first stage caught up.

## Fix

An nfet_01v8 switch (W 0.42 um, L 0.15 um) gated by HOLD ties STAGE1 to the mirror's gate while HOLD is high. That is the first stage's balanced level, 0.56 to 0.58 V at tt from a microsecond after the ramp on, so the sink already holds PWR down when HOLD falls and STAGE1 has only some tens of millivolts to move. The switch is off in every other state, and the follower's bench reads the same phase margin, unity-gain frequency and offsets to the printed digit.

## Results

Trim bench, lock at the corner, which now starts from the supply ramp (`signoff sim signoff/globodybias.toml trim --corner C` on the fixed circuit). The peaks are the highest replica well in the first microsecond after EN and the highest domain well in the first 5 us after EN.

| Corner | Code | Lock from enable (cycles) | Delay error | Replica-well peak | Domain-well peak |
|---|---|---|---|---|---|
| tt | 8 | 62 | 0.74% | 15.7 mV | 327 mV |
| ss_cold | 0 | 65 | 0.42% | 13.4 mV | 366 mV |
| ff_hot | 15 | 61 | 0.90% | 18.1 mV | 283 mV |

LOCK rose 108 cycles after EN at ss_cold and 92 at ff_hot. A first cut ran this start as a fourth lock beside the corner's own lock from an operating point, which raised the clean-clone CI run of f7e6920 to 281.9 core-minutes, so the corner's lock itself now starts from the ramp.

A lock from an operating point with EN low did not move at tt (0.712% and 61 cycles with and without the switch), nor did the loop bench at tt (0.56%, 62 cycles, LOCK after 99). At half the maximum step (0.25 ns) the start at tt reads 61 cycles, peaks of 15.8 and 327.2 mV, and a delay error of 0.95% against 0.74%; the lock count and the peaks hold, and the settled delay moves by 0.2 ns, as the closed-loop runs' settled delays do with the step (design review).

Hand runs of the same start with BCLK starting as the ramp ends and EN 0.8 us after it, on the same extracted core, kept ACQUIRE high through the start at every corner. The replica's well rose by at most 46 mV at tt, 104 mV at ss_cold and 22 mV at ff_hot in the first microsecond after EN, where STAGE1 had reached 0.52 V and 0.43 V at tt and ss_cold, and C1 stood at 0.20 V, 0.39 V and 0.05 V 12 us after EN.

## Review

A reviewer given only the specification and a note of the change worked its cases by hand, without simulation. An EN that is already high when the bias current comes up, or through the ramp, leaves HOLD low, so the preset never acts and PWR could slew to about 0.3 V before RUN. The datasheet requires EN low while the supplies and the bias come up, and no run of that case was made. At ss, 0 C the tied node needs about 1.6 us from the tail's start to reach its level, which the hand runs with EN 0.8 us after the ramp cover. EN low for a single cycle leaves the preset short of its level, against the four cycles that the datasheet asks for. The reviewer found no fault in the switch's charge injection (about 3 mV on STAGE1), its leakage when hot, or the follower's stability, and pointed to the driver's creep below.

## What still happens

The well driver's first stage has the same creep and a slower one, because its large input pair and 5 pF Miller capacitor start on 0.5 uA. Its sink is still off when EN rises within tens of microseconds of the ramp, and its 14 uA source lifts the domain's well before the driver takes control, to the peaks in the table. The domain's well stays below the limit's 0.40 V, and the excursion does not reach the loop, which closes through the replica's well. Hand runs at tt of the same start with EN at other times after the ramp read domain-well peaks of 355 mV with EN 0.8 us after it and 280 mV with EN 10 us after it. The driver is not changed here.
