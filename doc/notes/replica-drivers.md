# Replica drivers and clock duty

## Slow drivers into the shifters

In the first whole-loop runs at tt, REF fell 22.6 ns after CKL and FB 27 ns after MUX. The driver chains took a falling edge through a 1 um nfet_01v8_lvt into about 100 fF of gates, and the complement output went through two more stages. FB often fell after the kill delay had started the precharge, and the detector then saw a narrow completion pulse.

The complement output (the one whose rising edge switches the shifter on a falling input) now comes from IN through a single inverter with a 4 um pfet_01v8_lvt, and the true output through two small stages. REF now falls 8.6 ns after CKL and FB 8.3 ns after MUX (replica delay deck with both shifters, tt).

## Unequal slopes on MUX and CKL

MUX falls through the tap device in the well, more slowly than CKL falls through the clock buffer, so the two driver delays differed by up to 3.8 ns. The select devices went back to 1 um, which keeps the mux node light, the tap devices went to 15 um in two fingers, and the CKL pull-down was cut to 2.5 um so that CKL falls about as slowly as MUX. The two paths now differ by 0.26 ns at tt.

## Clock duty

The weaker CKL pull-down held CKL high for 103.2 ns in a 100 ns half period, and because the loop locks MUX to the falling edge of CKL, the replica settled 3.2 ns long (the replica bench showed a 4.5% delay error at the zero-charge well). The first clock-buffer pull-down was cut from 8 um to 3 um, so both CKL edges go through one NMOS pull-down of similar strength, and CKL is now high for 100.03 ns at tt.
