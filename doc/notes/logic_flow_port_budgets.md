# T outputs missed setup once the clock tree was built

The first run of the stock flow on dco_ctrl gave the T outputs a window counted from the clock
port, with every bit to change between 0.05 and 0.8 ns after the edge at `clk`. After clock tree
synthesis all 64 outputs and two more endpoints missed setup, the worst by 0.34 ns at t[53], and
timing repair could not recover more than 0.05 ns of it (`make ... cts` on
`flow/dco_ctrl/config.mk`, slow corner, 2026-12-20).

The window held the tree's insertion delay. At the slow corner the clock reached the T registers
0.53 ns after the port, and their clock to output with the port buffer took another 0.46 ns, so
0.99 ns against 0.8. At the fast corner the same path took 0.39 ns. No sizing closes a budget
that the tree itself uses up, and a window wide enough for both corners' latency would no longer
say much about skew.

Once the tree is built (the flow's POST_CTS_TCL and the slack bench set `clock_tree_built`), the
SDC now counts the input and output delays from the register clock pin whose arrival is nearest
the mean over all registers (`-reference_pin`). The window then holds the clock skew and the
spread of clock to output. With the same 0.05 to 0.8 ns window the routed design meets it with
0.19 ns to spare at the slow corner, and the 64 bits change within 182 ps of one another at the
slow corner and 69 ps at the fast one (`mash_flow`, 2026-12-20).
