# The slack bench stopped on the DWA synchronizer

With the dwa pin and its two-flop synchronizer added to `dco_ctrl`, the SDC declares a false
path from the `dwa` port, because the pin is static and asynchronous to the 450 MHz clock. The
stock flow then routed the design with no violation, but `mash_flow` printed no figure. Its
timing run at the slow corner stopped on check_setup, which listed one unconstrained endpoint,
`dwa_meta$_DFF_P_/D` (`SIGNOFF_DIR=build/logic_dwa/flow1 python3 benches/mash_flow.py`,
2026-12-21).

That is the false path doing its job. The D pin of the synchronizer's first flop has no timed
path left, and OpenSTA counts such a pin as unconstrained. The bench had read any output of
check_setup as a failure.

The bench now accepts exactly that warning, one unconstrained endpoint which is the first
synchronizer flop's D pin, and still fails on any other endpoint, on more than one, or on any
other warning. Tests in `tests/logic` cover each case. Read again from the same routed database,
the timing gave 0.134 ns of setup slack at the slow corner and 0.056 ns of hold slack at the fast
one.
