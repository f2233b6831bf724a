# The NOR-latch driver was held out of the product

The NOR-latch driver ("DAC unit: the two-inverter driver delivers less charge on every change")
met the switching row at every corner, 0.060 to 0.080% of a unit's charge per change. With it in
every unit the array grew from 512 to 1280 transistors. In the clean-clone `.ci/run` of 5410eda
(2026-12-21) the whole testbench ran past its 45-min limit for a word at tt, ss_cold and ff_cold,
where it finished only at ss_hot (170 ns in about 26 min of CPU with other runs beside it), and
pushing failed at ff_cold with a singular matrix in the operating points of its control deck.
A scratch run of the whole testbench at tt with DWA off, beside that CI run, had used 35 min of
CPU on each word when it was stopped. The run was stopped once those failures were seen.

The product therefore keeps the inverter-chain driver of the second revision, and the switching
and spur rows stand in `signoff/pending` with their figures. The latch can come back once the
whole testbench fits its time with it (for example with fewer devices in the driver) and the
control deck's operating point converges at ff_cold with it. Its design and corner figures are in
the note named above, and the git history of `design/dac_unit.spice` holds the netlist
(commit 92eae9c).
