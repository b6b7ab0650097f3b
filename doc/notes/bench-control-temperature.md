# Temperature set from a deck's control section

A hand bench for the replica's well at the trim conditions and at both supply and temperature ends stepped the temperature inside its `.control` loop with `option temp = ...` followed by `alterparam` and `reset`, so that one deck could run every condition. Its cold and hot rows came out at 326 and 108 mV for tt at code 11, far inside the span that the trim bench and the replica delay bench show, because the temperature never changed.

In ngspice 45 here, `option temp` in the control section after the circuit is loaded leaves the devices at the deck's temperature. A one-transistor deck (nfet_01v8, W 1 um, L 1 um, gate and drain at 0.55 V) drew 114.55 nA after `option temp = 70` and `reset`, after `option temp = 0`, and with the value taken from a vector or a variable, the same as at 27 C, with or without a `.temp` card. The supplies set by `alterparam` did change.

Fix: the bench was dropped. Each temperature is a run of its own with the temperature in the corner header, as the replica delay bench and the trim bench's end runs already do.
