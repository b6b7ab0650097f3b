# Replica kill delay

The kill delay Tk runs from CKL falling to EV falling, both through VDDL/2. EV then turns the shared foot off and starts the precharge of every stage and of the tap mux. Its length is set by the precharge at the slowest corner: the kill must leave the precharge enough time at ss, 0 C, VDDL 0.495 V with the well at lock, and the kill pulse must end before the next launch.

## Kill path

REF, the output of the reference level shifter, falls one complement-inverter and shifter delay after CKL. REF is inverted, and a current-starved VDDA inverter discharges a small MIM capacitor with about 0.6 uA mirrored from NBIAS. A sense inverter with a weak PMOS trips on the ramp. A second starved stage, started by the sense inverter, sets the width of the kill pulse, and a NAND of the two gives KILL, which is high for 16 to 19 ns. KILL drives the EV pull-down, an nfet_01v8 whose gate swings to VDDA, so EV falls within a nanosecond at every corner. Every device of the kill path sits in the grounded substrate, so the well does not move Tk.

| Node | Domain | Function |
|---|---|---|
| REF | VDDA | reference shifter output, input of the kill path |
| RAMP | VDDA | starved ramp that sets the VDDA share of Tk |
| SENSE | VDDA | ramp crossed the sense trip point |
| WIDTH | VDDA | starved ramp that ends the pulse |
| KILL | VDDA | gate of the EV pull-down and the detector's kill input |
| EV, EVB | VDDL | evaluate enable and its latch |

## Results

The figures come from the replica delay deck in the run folder with the sign-off corner headers, code 8 at tt, code 1 at ss_cold and code 13 at ff_hot (the codes that the trim picks at each process), BCLK at 5 MHz.

| Corner | Tk, well 0.05 V | Tk, well 0.40 V | Tk, well at lock | CKL to REF | Kill pulse |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V, 0.55 V | 42.1 ns | 42.1 ns | 42.1 ns (0.200 V) | 6.3 ns | 16.3 ns |
| ss, 0 C, 1.62 V, 0.52 V | 60.1 ns | 60.3 ns | 60.2 ns (0.393 V) | 19.3 ns | 18.6 ns |
| ss, 0 C, 1.62 V, 0.495 V | | | 70.0 ns (0.393 V) | 29.1 ns | 18.6 ns |
| ff, 70 C, 1.98 V, 0.58 V | 36.8 ns | 36.8 ns | 36.8 ns (0.012 V) | 2.5 ns | 16.3 ns |

At ss, 0 C, 0.495 V the kill pulse ends 18.8 ns before EV rises again, and at the next launch the lowest dynamic node is at 98% of VDDL and MUX at 99%.

## The kill pulse past the launch

The figures above come from the replica's own deck with the shifter pair as a schematic. The sign-off's interface bench, with the drawn shifter pair's wiring and the corner's resistors and capacitors, gave Tk of 77.2 to 78.0 ns at ss_cold with the ramp source at W 1.25 um. With VDDL at the low end of the supply square wave, 0.495 V, CKL to REF grows to 36 ns there, and in a closed-loop run with the square wave the kill pulse rose 191 ns after the launch and ended 10 ns after the next one. EV could not rise until the pulse ended, so those cycles started late.

The ramp source went to W 1.7 um (about 0.85 uA) on the schematic replica, which put the pulse's end 9.1 to 9.5 ns before the next launch at ss_cold with VDDL at 0.495 V. The drawn replica's wiring on RAMP, SENSE, WIDTH and KILL_B then added about 20 ns to Tk and doubled the pulse, so the ramp source is now W 2.8 um and the width source W 4.3 um. The interface bench on the extracted replica gives:

| Corner | Tk over the well steps | Kill pulse end to the next launch |
|---|---|---|
| tt | 40.0 to 40.5 ns | 42.1 to 42.8 ns |
| ss_cold | 62.0 to 62.8 ns | 17.7 to 18.5 ns |
| ff_hot | 33.7 to 34.0 ns | 48.3 to 48.7 ns |

Tk is read from CKL's fall to KILL's rise, because the extracted replica has no EV node to probe.

## Window

The kill_delay row takes the window 30 to 65 ns in place of the first cut's 30 to 55 ns, and the kill_margin row asks for at least 5 ns between the end of the kill pulse and the next launch at every corner and well step. The upper end of the window keeps the pulse clear of the launch at ss, 0 C, 0.495 V. At tt the kill now lands 141 ns after the launch, so under the square wave some cycles at 0.525 V are killed rather than completed. The kill counts as a completion, so such a cycle gives an UP pulse of about Tk less the reference path, a little shorter than a completion at the same moment would give, and the detector's characteristic stays monotonic.

The average VDDA current of the kill path is part of the replica's VDDA current, which is listed in the note on the replica well range.
