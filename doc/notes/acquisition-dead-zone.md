# Acquisition that ended at the floor

## Failure

The trimmed lock at ff_hot (code 15, EN rising 0.8 us into the run with the well at 0 V) settled with the replica at 125 ns and the domain's well at 5 mV. Every cycle gave an UP pulse of 25 ns, yet C1 stayed at -4 mV. The pump's up current is a copy of its down current, regulated at V(C1), so it follows the down source out of saturation and falls to nothing as C1 nears 0 V. The boost, which comes from its own source, was the only way out of that dead zone, but the acquisition flag cleared at the first completion. At ff_hot the replica at 0 V completes at 125 ns, before the kill, so the flag cleared in the first cycle after RUN rose and the boost never acted. At tt and ss_cold the replica at 0 V is killed, so the boost lifted the well well clear of 0 V before the first completion. With code 13 the same run had settled at 105 ns with the well at 5 mV.

## Fix

The acquisition flag now clears at the first completion that comes while REF is still high, that is, at the first early replica. A late completion keeps the boost on. The boost acts only on pulses longer than about 14 ns, so once the error is below that the approach runs on the base current as before, and under the supply square wave after the lock the flag stays cleared. The control logic samples REF on FB's falling edge into the flag's flip-flop through an OR gate.
