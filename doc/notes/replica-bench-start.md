# Replica bench start

## Failure

The replica deck used to start with BCLK low. In the operating point EV could settle high, so the chain evaluated from time zero, and the first kill came late enough at ss, 0 C, 0.495 V that its pulse still held EV low at the second launch. The precharge levels and delays of the second cycle were then wrong.

## Fix

The deck now starts with BCLK high. The operating point then has EV driven high by the launch PMOS and the chain discharged, the first falling edge of BCLK kills and precharges it, and the first launch is clean. Figures are read on the first launch and at the second.
