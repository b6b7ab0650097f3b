# Code 8 delay of the drawn replica

## Failure

The replica_delay_code8 row (CKL rising to MUX falling at code 8 with a 0.20 V well, 90 to 110 ns at tt) is missed on the extracted netlist: 115.0 ns, against 95.7 ns for the schematic in the same bench. Lighter long lines (MUX from 47 to 28 fF, CKL from 49 to 33 fF) and a shorter DYN gate wire moved it by less than a nanosecond.

## Cause

Removing one group of extracted capacitors at a time from the tt netlist of the drawing before the last DYN change (115.6 ns) gave these delays.

| Capacitors removed | Delay at code 8 |
|---|---|
| none | 115.6 ns |
| every DYN node | 104.3 ns |
| every stage output (TAP0 to TAP15) | 108.6 ns |
| MUX, BRANCH and TREE nodes | 114.5 ns |
| EV and FOOT | 113.6 ns |

Each DYN node carries 12.5 to 13.4 fF against the 2 fF estimate that it replaces, and each stage output 27 to 40 fF against 2 fF. For one DYN node of that drawing, Magic's extraction lists 65 um of metal 1 perimeter (the gate wiring of the 9-finger output NMOS and the 4-finger output PMOS) and 61 um of metal 3 perimeter (the wire that climbs about 20 um from the band to the VDDL strip, a length set by the deep n-well's 4.5 um spacing to the VDDL n-wells and the VSS strip between them). Of each stage output's load, 17 to 24 fF is to the supplies.

## Lock

With the well forced to 0.23 and 0.26 V at tt the extracted delay at code 8 is 102.8 and 91.8 ns, so the drawn cell reaches 100 ns near 0.237 V (interpolated in the logarithm of the delay), 37 mV above the schematic's 0.20 V.

## What would close it

Moving each tap slot level with its row would shorten the tap lines; on this path that is estimated at about 2 ns, not simulated. The rest is in the devices' own wiring, so the delay at code 8 is met only by resizing the chain for the extracted loads or by a different trim centre, which is a schematic decision.

## Fix

Every stage's discharge device is now 1.18 times wider, with the same number of fingers, and the drawing follows the new widths (design note on the discharge width). The replica's own configuration then reads 101.3 ns at code 8 with a 0.20 V well at tt (`signoff run signoff/replica.toml`), and in the macro's interface bench the extracted replica's zero-charge well at code 8 is 204.9 mV at tt.
