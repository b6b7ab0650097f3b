# globodybias datasheet

globodybias is an adaptive body-bias generator for a near-threshold logic domain, a SKY130 hard macro designed at transistor level. It holds the domain's delay at half the period of a 5 MHz beat clock, 100 ns, over process, supply (0.52 to 0.58 V on the domain) and temperature (0 to 70 C). Each rising edge of the beat clock launches a replica of the domain's slowest path, a chain of precharged NOR stages of nfet_01v8 in its own isolated p-well. A delay-locked loop moves that p-well, and through a filter and a well driver the domain's p-well, until the replica's completion meets the clock's falling edge. Raising the p-well forward-biases the NMOS, which shortens the delay. A 4-bit replica-length code, chosen once by a trim procedure, centres the well against process.

```
 BCLK ─► RC ─► CKL ─┬─► replica chains (own p-well PWR) ─► tap tree ─► MUX ─┐
                    │        ▲ TRIM, TRIM_N                                  │
                    └───────────────────────────────────────────┐            │
                                               shifter pair (VDDA): REF ◄──┘ FB ◄──┘
 EN, TRIM[3:0] ─► control (VDDA) ─► RUN, HOLD, ACQUIRE, LOCK   REF ─► kill ramp ─► KILL
 IBIAS ─► bias                             phase detector (REF, FB, KILL) ─► UP, DN ─► lock timer ─► LONG
      well limit (bandgap, 390 mV on C1) ─► charge pump ─► C1 ─ R ─ C2 ─► replica-well follower ─► PWR
                                         PWR ─► domain filter ─► well driver ─► VPW ─► domain well
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.62 to 1.98 V, 0 V | analog supply and the replica's deep n-well, ground |
| VDDL | supply | 0.52 to 0.58 V | the logic domain's supply, which the replica shares |
| BCLK | input | VDDL | 5 MHz beat clock, 50% duty |
| EN | input | VDDA | enable; low clears the control and holds both wells at 0 V, and must be low while the supplies come up |
| TRIM[3:0] | input | VDDA | replica length code, static |
| IBIAS | input | about 0.6 V | 1 uA bias current from a mirror |
| VPW | output | 0 to 0.40 V | well drive to the domain's p-well taps |
| WELL_TEST | output | 0 to 0.40 V | test pad, VPW through about 20 kohm of res_high_po |
| LOCK | output | VDDA | high after 32 quiet beat cycles, low at once on a long detector pulse or while the loop is not running |

## Operating conditions

| Quantity | Range |
|---|---|
| Analog supply VDDA | 1.62 to 1.98 V |
| Domain supply VDDL | 0.52 to 0.58 V, with up to 50 mV of 1 MHz square wave |
| Temperature | 0 to 70 C |
| Beat clock | 5 MHz, 50% duty, VDDL swing through about 1 kohm |
| Bias current | 1 uA into IBIAS |
| Domain well load | 100 pF through 500 ohm, with 2 pF to VDDL |

The figures below hold at the three sign-off corners: typical (tt, 27 C, VDDA 1.8 V, VDDL 0.55 V), slow and cold (ss, 0 C, 1.62 V, 0.52 V, high resistors and capacitors) and fast and hot (ff, 70 C, 1.98 V, 0.58 V, low resistors and capacitors).

## Operation

With EN low the control holds RUN low, the detector cleared and both wells at 0 V, with or without a clock. Two REF edges after EN rises, RUN rises and the detector starts. Until the first completion that comes while REF is still high (an early replica), the control holds ACQUIRE high, and the pump adds a boost current to any detector pulse longer than about 12 ns, so the well slews from 0 V quickly. After that the loop settles on the base current, correcting 4.5 to 9.3% of an error a cycle depending on the corner (loop analysis). The domain's well follows the replica's well through a 97 kHz filter and the driver, about 2 us behind.

LOCK rises after 32 consecutive beat cycles in which neither detector pulse lasted longer than the lock timer's 3 to 6 ns, and falls within a nanosecond or so of the start of any longer pulse. It counts on REF's rising edge, so it needs a running clock: with BCLK stopped low the count freezes and LOCK holds its level while the filter holds. With BCLK stopped high a completion sets DN and the pump drains the well to 0 V in about 4 us, and LOCK falls at once. Drop EN for at least four cycles to relock with the boost.

The well limit blocks UP while C1 is above its bandgap reference (390 mV), so a wrong code or a fault cannot forward-bias the domain much beyond 0.40 V.

## Trim procedure

At 27 C, VDDL 0.55 V and VDDA 1.8 V, hold EN low for at least four beat cycles, set TRIM, raise EN and read WELL_TEST once the loop has locked (LOCK high). Read code 8 first. If it reads below the target read code 12, otherwise code 4; `tclsh scripts/trim.tcl plan 8 VOLTS` prints the codes to read. Then `tclsh scripts/trim.tcl choose READINGS`, with one `code volts` line a reading, prints the code at which the line through the readings reaches the die's target, rounded and clamped to 0 to 15. The target is 0.20 V + 10 x (step - 17.2 mV), within 0.17 to 0.25 V, where the step is the readings' rise per code, so a slow die, which needs the most well when cold, is aimed lower. The procedure fails with a message on a missing or garbled reading, two readings at one code, readings that do not rise 10 to 30 mV a code, a reading within 20 mV of 0 V or of the limit, and an unrounded code more than two codes outside 0 to 15.
