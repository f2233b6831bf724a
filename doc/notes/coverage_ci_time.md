# Coverage spent half its core transients on the gates' preset

In CI the coverage bench ran about as much CPU as the whole testbench. At tt it ran 96 core
transients for its 48 points (16 coarse codes at levels 1, 32 and 62): every point ran once from
the starting preset of the varactor gates, missed the 0.3 mV that compared runs aim at (by 0.4 to
2.7 mV), and ran again with the preset corrected. It took 19.2 min of CPU, four codes at a time
(`signoff sim signoff/gainslope_dco.toml coverage --corner tt -j 1`, 2026-12-21, run folder
build/lead/coverage_base).

The 0.3 mV aim belongs to runs whose frequencies are subtracted, fine gain and pushing, where
1 mV on the gates moves f by about 0.12 MHz, a seventh of a DAC level. Coverage judges where a
span ends against a margin of tens of MHz, and the whole frequency range of a code is 60 MHz,
so its runs now keep the gates within the 3 mV tolerance that no core transient may pass (about
0.4 MHz) and are not repeated to reach 0.3 mV. Each run also hands the next one a preset
corrected by its own error. The coarse search of fine_gain, pushing and buffer compares codes
22 MHz apart and takes the same tolerance, while the runs that fine_gain and pushing subtract
keep the 0.3 mV aim.

Coverage also ran its codes four at a time inside each corner's job, so with four corners and
the whole testbench running beside it about 20 ngspice shared the 8 cores and the whole runs,
which decide CI's length, slowed by 40 to 60%. The codes now run one after the other.

The same bench after the change ran 53 transients and gave the same margin, 104.97 MHz, with the
least overlap of adjacent codes 25.90 MHz against 25.30 and the gates' worst mean -2.97 mV from
VBV (run folder build/lead/coverage_new, same command, 2026-12-21). Every code's frequencies
agree with the first run within 1 MHz.
