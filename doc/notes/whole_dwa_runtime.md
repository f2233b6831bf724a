# The whole circuit with data-weighted averaging, and its run time

With DWA on, about 63 of the 64 units change at every clock, where the thermometer code moves one
or two, so before DWA became the default we timed the whole circuit in both settings. Scratch
copies of the whole testbench at tt (word 24.5, COARSE 8, no presets, the previous inverter-chain
driver in every unit) ran to 52 ns, 20 ns past the first edge at which T leaves the upper code
(about 31 ns). With DWA on the run took 347 s, with DWA off 334 s, and a run of DWA on to 32 ns
took 218 s, so the 20 ns of switching cost about 129 s with DWA against about 116 s without it,
11% more (ngspice on one thread each, three runs side by side on a machine carrying about five
other simulations, 2026-12-21, build/lead/scratch). The mean supply current over those 20 ns
rose from 7.87 to 7.98 mA.

The whole testbench stays in the default mode at every corner. To keep CI within its time, the
words at ss_hot, ss_cold and ff_cold now stop at 170 ns in place of 240 ns. Those runs only show
the circuit oscillating into its loads (function_corners reads the buffer's swing over the last
50 modulator cycles), and at 170 ns the last 50 cycles still start 28 ns after T first moves.
The two words at tt, which give function_typ's fine gain and need the half level settled, and
`make typ` keep 240 ns. The gates' and VCTRL's preset searches of the two words at tt now run side
by side, each in its word's folder, as the words themselves do.
