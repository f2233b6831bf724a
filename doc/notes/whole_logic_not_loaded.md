# Whole testbench ran without its logic

A run of the whole testbench at tt read VCTRL falling by 55 mV over its 240 ns, from 183 mV at
level 24 towards level 0, while its envelope, swing and supply current looked normal
(`signoff sim signoff/gainslope_dco.toml whole --corner tt`, 2026-12-20). The Verilator library
of the logic had not been built in that tree, so d_cosim printed "Cannot open shared library"
and "failed to load simulation binary" and drove 0 on every T line once the preset was released.
ngspice went on and exited 0, and the log check did not know those words.

The log check now refuses both messages, with a unit test. `make test` builds the logic before
signoff, so CI was not affected.
