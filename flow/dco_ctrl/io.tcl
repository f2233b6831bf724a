# T leaves at the top, towards the DAC; clock, reset, dwa and word come in at the bottom
set_io_pin_constraint -pin_names {t[*]} -region top:*
set_io_pin_constraint -pin_names {clk rst_n dwa word[*]} -region bottom:*
