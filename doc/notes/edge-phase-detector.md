# Phase detector

The detector acts on the falling edges of REF and FB. UP is a single gate that is high while REF is low and the reset is low, because REF stays low from its falling edge until the next launch. DN is a gate of the same shape that latches through DNB, set by FB low or by KILL high. Once both are high, a delay of two L = 1 µm inverters sets a reset latch, which holds both outputs low until the launch clear. The clear needs REF high, FB high and KILL low together, and RUN low holds the reset. The cell has 46 MOSFETs against 82 in the first cut.

| Figure (detector bench, well at 0.05 V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector and pump offset | 0.108 ns | 0.480 ns | 0.047 ns |
| UP and DN overlap at zero skew | 1.15 ns | 1.76 ns | 0.86 ns |
| pump switching, edge to 90% of the current | 0.105 ns | 0.106 ns | 0.102 ns |
| UP width of a killed cycle (kill 50 ns after CKL falls) | 46.0 ns | 32.8 ns | 48.8 ns |
| extra UP or DN pulses through the kill, the slowest precharges and the late launch edges | 0 | 0 | 0 |

The figures come from `signoff sim signoff/globodybias.toml detector --corner CORNER` on the schematic. At a well of 0.40 V the offset reads 0.107, 0.464 and 0.013 ns.

## Edges of two cycles paired

In the first cut each input armed its own latch while high and set it on the falling edge, and a short reset pulse cleared both. After that pulse both latches were free again, so a completion after the kill, or FB rising late after the precharge, could start a second pulse in the same cycle and pair it with the next cycle's edge. The reset now stays set from the moment both outputs have fired until the next launch, so a late FB edge or a glitch on its slow rise finds the outputs held low. The detector bench shows it with a completion 1 ns after the kill and with FB's slowest precharge, which reaches 90% of VDDL at the next launch.

A clear on the REF rising edge alone would have let a late precharge set DN straight after the clear, with DN then high until REF falls, about 100 ns of down current. The clear therefore also waits for FB high. It waits for KILL low as well, because a kill pulse that lasts past the launch would set DN in the same way.

## Reset delay

With L = 4 µm in the reset delay the first cut gave UP and DN pulses of 13 ns near lock, which triggered the pump's boost at every edge. Two inverters with L = 1 µm now give an overlap of 0.86 to 1.76 ns over the corners, several times the 0.1 ns that the pump needs to switch.

## Late edges at the launch clear

When the clear releases the reset, UP and DN must already see REF and FB high and KILL low, or the last input to arrive sets UP or DN for the rest of the cycle. In the first version of the clear, its NAND switched below the UP and DN gates. Slow ramps on one input at a time gave these levels.

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| DN gate lets go, FB rising | 0.92 V | 0.80 V | 1.06 V |
| UP gate lets go, REF rising | 0.91 V | 0.80 V | 1.05 V |
| first clear, FB / REF / KILL_B | 0.84 / 0.85 / 0.83 V | 0.77 / 0.77 / 0.78 V | 0.92 / 0.95 / 0.89 V |
| clear now, FB / REF / KILL_B | 0.96 / 0.98 / 0.94 V | 0.80 / 0.80 / 0.79 V | 1.17 / 1.21 / 1.13 V |

With fast edges the first clear was saved by its own delay through the held gate and the reset gate. A FB or REF ramp of 20 to 60 ns at ff_hot set DN or UP until the next reset, and a 60 ns REF ramp did the same at tt. The clear's NMOS are now L = 0.5 µm against PMOS of W = 1 µm, which puts its levels at or above those of UP and DN. The held gate's clear PMOS is L = 4 µm, so the reset lets go only after the last input has gone on through the rest of its edge. Setting the hold still goes through the NMOS and stays fast. A scratch sweep drove the detector and a pump from sources with ramps of 0.3 to 60 ns, bringing FB, REF or KILL last. The largest UP or DN level after the clear fell from 1.99 V to 0.10 V at ff_hot, and stays at 0.10 V or less at all three corners.

The detector bench now drives a second detector and pump straight from sources. Each of its cycles ends with the kill setting DN. The next launch has KILL falling at 10 ns, REF rising at 34 ns and FB rising at 36, 42 or 60 ns with 1 ns edges, as in the low half of the VDDL square wave at ss, 0 C. Further launches bring FB, REF and KILL last on 60 ns ramps, and KILL last with a fast edge. UP or DN edges between each clear and the next falling edges are counted into `extra_pulses`. The first clear gave 1 such edge at tt, 0 at ss_cold and 2 at ff_hot. The scratch sweep puts these on the slow REF and FB ramps, and it passed the fast-edge cases at all three corners.

The offset at ss_cold moves with the clear's timing, because each clear puts a small charge through the pump. With the change it reads 0.480 ns at a well of 0.05 V, against 0.463 ns before and a limit of 0.5 ns. In the same deck the longer held PMOS alone read 0.511 ns there and the resized clear NAND alone read 0.504 ns, so the two are kept together. The figure also moves with the time step. With the bench's maximum step halved to 0.05 ns, the new cell reads 0.418 and 0.427 ns at ss_cold (wells of 0.05 and 0.40 V), 0.099 and 0.090 ns at tt, and 0.029 and 0.003 ns at ff_hot, while the overlap moves by less than 0.01 ns and the pulse counts stay at 0. The ss_cold offset is therefore known to about 0.06 ns, which is more than its margin to the row.

## Wrong-sign DN pulses in the long ss_cold run

The closed-loop run at ss, 0 C with the 50 mV square wave on VDDL showed five DN pulses of 66 to 96 ns that started while FB was still at 0.2 to 0.5 V on its rising edge. The run used a 1 ns maximum step. Each started just after the solver had stepped 1 ns across the start of FB's edge and then 0.41 ns. In the one cycle examined with the detector's inner nodes, the held latch flipped within that 0.41 ns step and released the reset while CLEAR_B was still high. The first 1.56 µs of that run were repeated with the same deck. With the 1 ns maximum step it gave the same pulse in the same cycle, and with a 0.1 ns maximum step that cycle cleared normally, with no pulse. The same edges replayed from sources into the detector and a pump, with steps of 0.05 to 1 ns, also cleared with no pulse. These five pulses therefore come from the run's time step, not from the detector, and the change above does not address them. Whole-macro runs that count detector pulses need a maximum step of about 0.1 ns.
