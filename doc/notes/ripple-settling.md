# Ripple bench windows that did not settle

## Failure

With the supply square waves centred and the well preset at the quiet lock, the ripple bench read 12.3 mV at tt, 15.5 mV at ss_cold and 8.1 mV at ff_hot with the window 2.6 us after the noise started. Within any one microsecond the domain's well moved by only 2 to 3 mV, but its mean was still moving: the drift between the window's halves was -6.1, -7.8 and 3.9 mV. The shift that the noise causes depends on the square wave's phase to BCLK. At tt one phase moved the well's mean by -11 mV over the window and the other by 0.2 mV, and at ff_hot the two phases gave -0.4 and 3.8 mV. The loop settles into the shift with a time constant of about 13 cycles, so a window that opens 13 cycles after the noise starts still holds about a third of it.

## Change

Each noise phase now starts from a preset at the well where that phase settled in the runs above, with the noise from the second cycle on, and the window opens 13 cycles later. A second round of runs with presets from the first still read 9.0, 12.1 and 7.4 mV, with shifts of -23 and -26 mV on the phases that moved most and drifts of 4 to 6 mV, so the mean under the noise keeps moving for longer than the loop's time constant. The presets now come from that second round (the window's mean plus its drift). The third round reads 4.26 mV at tt, 5.37 mV at ss_cold and 4.86 mV at ff_hot, with shifts of -31.8, -35.9 and 13.1 mV and drifts of -2.0, -2.6 and 2.2 mV on the worse phase, and 3.01, 2.11 and 2.30 mV on the phase that barely moves. The row stays in the pending list: the well's mean under the square wave on one phase still moves by about 2 mV across the window, more than the loop's time constant explains, and a longer window is the measurement's remedy, at about 8 s of CPU a cycle for each of the six runs.
