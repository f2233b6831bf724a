# T still unknown at the end of a six-clock reset

The first Icarus reset test held rst_n low for the six clocks that "dco_ctrl: MASH and
thermometer control" (Reset) gave, from power-up with every register unknown, and counted the
unknown bits of T from the last reset clock on. It found 64, all on that last clock, and none on
the 200 clocks after it (`benches/mash_reset.py`, Icarus 13.0, 2026-12-20). Held for five clocks
it found 128.

Nothing in the data path is reset, so T is defined only once the word has run through the whole
pipeline. The word is sampled into word_q on the first edge, then passes the four stages of the
upper-code delay and the code register, and T takes the mux output on the seventh edge. The
reset length does not change that. It only has to be long enough for the MASH and the select to
be cleared, which one clock does.

The RTL was left as it is. That section now says that T is defined from the seventh edge after
power-up, so reset must be held for seven clocks to end with T defined, and `mash_reset` holds
it for seven. The whole testbench's harness already holds it for eight. A test in `tests/logic`
runs the same bench with reset one and two clocks short and must find 64 and 128 unknown bits.
