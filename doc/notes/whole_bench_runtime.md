# Whole testbench ran past its time limit

The whole testbench was first a plain deck that ran words 24.5 and 40.5 one after the other,
with gear integration and a 2 ps maximum step. At tt the first word alone took 29 minutes, and
signoff stopped the run at its 30-minute limit (`signoff sim ... whole --corner tt`,
2026-12-19).

The cause is the device count. The 64 DAC units carry 512 of the circuit's transistors, so a
nanosecond of the whole circuit costs about ten times one of the core alone. A 20 ns scratch
copy at 10 ps steps showed where the rest goes: 54 s with the thermometer lines held static,
120 s with the logic running under gear, and 84 s with the logic under trapezoidal integration.
The bridges' 50 ps edges cut the step at every clock.

The testbench became a command bench that runs each word in its own folder, on one thread, beside
the other, with trapezoidal integration and a 10 ps maximum step. At 10 ps the tank frequency of
a core-only run reads about 2 MHz below gear at 1 ps, the same for both words, so the fine gain
taken from their difference is not moved.
