# Replica precharge

## Precharge too slow at ss, 0 C

With the first sizing the dynamic nodes of the heaviest stages were still at 6 to 50% of VDDL at the next launch at ss, 0 C, 0.495 V with a 0.40 V well. The precharge PMOS were 1 to 3 um and the chain had no foot, so every stage after the first fought its own discharge device until the stage before it had reset. A shared foot on EV now turns every stage after the first and every tap device off during the precharge, and each precharge PMOS is sized at one micrometre per 20 fF of its node. The lowest node is now at 96% of VDDL at the launch at that corner (replica delay deck, code 0).

## Precharge gated from VDDA

One version drove the precharge gates with a VDDA copy of the kill pulse, so that their off current at ff, 70 C could not fight the discharge. The precharge then had to finish within the 16 to 19 ns pulse, which took precharge PMOS of 40 to 66 um. Their gates, about 2.5 pF swinging to VDDA every cycle, cost about 23 uA from VDDA, more than half of the macro's supply budget. The precharge gates went back to EV. Their off current at ff, 70 C slows the replica by about 8% there, against 4% at ff, 27 C (code 8, precharge widths divided by 14 for comparison).

## MUX left low at ss, 0 C

When the tap devices grew to 8 um, the 6 um MUX precharge left MUX at 0.35 V after the first precharge at ss, 0 C, 0.52 V, and FB never rose. The MUX precharge PMOS is now 16 um.
