# Phase detector reset delay

The reset path first used inverters with L = 4 µm. Each stage loads the next with about 30 fF of gate, so a stage took about 12 ns at tt, the UP and DN pulses were 13 ns wide near lock, and the pump's boost (which acts after about 10 ns) switched on at every edge. The delay and clear inverters now use L = 1 µm, which gives UP and DN pulses of a few ns at lock.
