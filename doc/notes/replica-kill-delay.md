# Replica kill delay across corners

The kill delay Tk runs from CKL falling to EV falling, both through VDDL/2. EV then turns off the shared foot and starts the precharge of every stage and of the tap mux.

## Cause of the old spread

The first version ramped a node in VDDL with a mirrored current and pulled EV low through a two-high NMOS stack (a NAND of NCK and the sensed ramp). A substrate nfet_01v8_lvt carries about 26 nA/µm at ss, 0 C, 0.52 V against 480 nA/µm at tt, so every NMOS edge in VDDL is about 18 times slower there, and EV carries about 200 fF. Tk was 40.2 ns at tt, 20.3 ns at ff, 70 C, 0.58 V, and at ss, 0 C, 0.52 V no precharge started before the next launch.

## Kill path in VDDA

EV now falls through an nfet_01v8 whose gate swings to VDDA, so the falling edge takes well under a nanosecond at every corner. A weak latch holds EV between the edges: an inverter makes EVB, a long-L pfet_01v8_lvt keeper holds EV high from the clock edge to the kill, and a long-L nfet_01v8_lvt keeper holds it low through the precharge. The launch PMOS on NCK overrides the low keeper, and the kill NMOS overrides the high keeper.

The kill is timed from REF, the output of the reference level shifter, which falls one driver and shifter delay after CKL. REF is inverted, and a current-starved VDDA inverter discharges a 2 µm by 2 µm MIM capacitor with 0.65 µA mirrored from NBIAS. The starved device and its mirror sit in the grounded substrate. A sense inverter with a weak long-L PMOS trips low on the ramp, and a PMOS fed back from the pulse gate sharpens its edge. A second starved stage sets the width of KILL_PULSE, which is high for 14 to 16 ns and ends long before the next launch.

| Node | Domain | Function |
|---|---|---|
| REF | VDDA | reference shifter output, input of the kill path |
| KILL_RAMP | VDDA | starved ramp that sets the VDDA share of Tk |
| SENSE | VDDA | ramp crossed the sense trip point |
| WIDTH | VDDA | starved ramp that ends the pulse |
| KILL_PULSE | VDDA | gate of the kill NMOS on EV |
| EV, EVB | VDDL | evaluate enable and its latch |

## Results

The replica bench was run with the reference shifter on CKLO and CKLOB, code 8, and the well forced through the well model. At ss the shifter's REF is replaced in a separate run by a VDDA pulse falling 24.6 ns after CKL, because REF does not fall there (see below).

| Corner | Tk at 0.05 V | Tk at 0.20 V | Tk at 0.40 V | REF fall after CKL | EV rise after CKL |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V, 0.55 V | 52.1 ns | 52.1 ns | 52.3 ns | 25.8 ns | 1.4 ns |
| ff, 70 C, 1.98 V, 0.58 V | 32.2 ns | 32.3 ns | 32.3 ns | 5.0 ns | 0.37 ns |
| ss, 0 C, 1.62 V, 0.52 V, shifter | no kill | no kill | no kill | REF does not fall | not measured |
| ss, 0 C, 1.62 V, 0.52 V, REF pulse | 53.4 ns | 53.4 ns | 53.3 ns | 24.6 ns | 9.9 ns |

Tk is set near 52 ns at tt rather than 40 ns, because the REF delay spreads by 21 ns between tt and ff while the VDDA share stays between 26 and 29 ns. Both ends then keep about 2.5 ns inside 30 to 55 ns.

Code 8 at tt, 27 C, 0.55 V gives 95.1 ns at a 0.20 V well (100.3 ns with the old kill path on the same bench), so the interpolated well for 100 ns moves from 0.201 V to 0.183 V. The launch edge of EV now comes 1.4 ns after CKL instead of 2.7 ns, which explains part of the shift.

The average VDDA current of the kill path is 0.36 µA at ss, 0.48 µA at tt and 0.73 to 0.79 µA at ff, 70 C. Part of it recharges the two ramp nodes each cycle, and most of the rest is crowbar current while the sense inverters cross the slow ramps.

## Open problems

- At ss, 0 C, 0.52 V the replica's driver chains do not switch. The first inverter's nfet_01v8_lvt (W = 1 µm) discharges about 20 fF of gate load at about 26 nA, so CKLO never rises within a half period, and REF stays low. Tk at that corner depends on the drivers being resized, and so does every figure taken through the shifters.
- At ss, 0 C, 0.52 V with the REF pulse and the well at 0.40 V, stages 1 to 9 are still high 1 ns before the next launch. CKL falls about 25 ns after BCLK there, so a 53 ns kill leaves about 22 ns of precharge, and the stage output inverters reset through nfet_01v8_lvt at the same 26 nA/µm.
- The REF spread alone nearly fills the 30 to 55 ns window. A shifter and driver pair within its own delay budget is needed before Tk can move back toward 40 ns.
- The sense crowbar current is over 0.5 µA at ff.

## After the driver and clock-buffer changes

Once the replica's drivers were rebuilt (see the note on the replica drivers), REF fell 8.6 ns after CKL at tt instead of 25.8 ns. The ramp capacitor went from 2 by 2 um to 2.4 by 2.4 um, which puts Tk at 41.7 ns at tt in the replica delay deck and 40.6 to 43.0 ns over the forced well steps of the replica bench. The corners have not been rerun on this version, and the driver problem at ss, 0 C, 0.52 V above is still open there.
