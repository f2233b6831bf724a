# Whole testbench measured frequency on a moving envelope

The whole testbench first printed the change of the tank's mean amplitude between the first and
last 10 ns of its 111 ns window, and measured frequency whatever it read. That is not the rule that
every core transient follows (less than 0.2% over 10 ns), and it read 0.39% at tt and 1.1% at
ss_hot for word 24.5 (CI run of 55c545a, 2026-12-20). Plain 10 ns means are also not a fair
measure here, because the half-level dither repeats every 4 modulator cycles (8.9 ns) and its
ripple on the amplitude does not cancel in 10 ns.

The testbench now takes the mean over 8 modulator cycles at the end of the run against the same
mean 10 ns earlier, and reports frequency and fine gain only where every word is below 0.2%.
Swing, supply current and VCTRL are reported either way. On the same waveforms this reads 0.18%
at tt, 0.05% at ss_cold and 0.02% at ff_cold for word 24.5, and 0.35% at ss_hot, where the
frequency is therefore not reported. The function row that uses frequency is held at tt only, so
no row is lost, but at ss_hot the envelope is still settling 220 ns after the kick. A longer run
or a kick near the settled amplitude would let the whole circuit's fine gain be read there too.
