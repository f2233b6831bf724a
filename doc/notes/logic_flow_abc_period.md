# Synthesis mapped dco_ctrl for a period of 0

In the first run of the stock flow, Yosys called ABC with `-D 0` (the synthesis log,
`make ... cts` on `flow/dco_ctrl/config.mk`, 2026-12-20). The flow found no target period, so
the technology mapping was not timing driven.

The ihp-sg13g2 platform reads the period for ABC out of the SDC with a pattern that takes either
a line `set clk_period X` or a literal number after `-period`. The SDC held the period in a
variable with another name and passed it to `create_clock` as `-period $period`, so the pattern
returned the text `$period`, which became 0.

The SDC now sets `clk_period`, and the synthesis log shows `-D 2222`.
