# Bit-true model cleared one dither too many at reset

The first Python model of dco_ctrl disagreed with the RTL by one level on exactly one clock
after each reset assertion: clocks 924, 1540, 2156 and 2464 of the static-word Icarus run, which
are the first clocks of sections that start in reset (tests/logic, 2026-12-19).

The model zeroed the dither of every level in flight when it saw a reset edge, including the
level leaving at that same edge. In the RTL that level was already paired with the select
registered at the previous edge, so it keeps its dither, and only the levels behind it lose
theirs. The RTL was right.

The model now takes the leaving level first and then clears the rest. All three Icarus runs
(static words, a new random word every clock, random reset pulses) then matched on every clock.
