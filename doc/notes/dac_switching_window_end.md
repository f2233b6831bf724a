# dac_switching: the window ended on an edge that the pattern did not have

The first version of the switching testbench ran exactly to the end of its measuring window, and
its line sources had no edge at that time. Each edge is centred on its clock, so the first half of
the next edge belongs inside the window. With gates that follow D at once, that half is where most
of the hand-over happens, and the missing edge biased the mean.

We found it with mirror-image gate waveforms, which must give the same figure over any pair of
clocks. In a scratch testbench of one unit with OUT and DUMP held at 0.2 and 0.09 V, every pair of
clocks read -0.125%, and the last one +1.0%, so the 8-clock window read +0.155%. The two-inverter
driver hands over about 50 ps after the clock and was hardly touched: the 64-unit testbench read
-0.5696% at level 32 before the fix and -0.5695% after it, at tt (2026-12-21).

The pattern now has one clock more than the run needs, and the run stops half an edge past the
window, so every edge that the window cuts is simulated whole.
