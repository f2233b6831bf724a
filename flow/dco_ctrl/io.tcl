# T leaves at the top, towards the DAC; clock, reset and word come in at the bottom
set_io_pin_constraint -pin_names {t[*]} -region top:*
set_io_pin_constraint -pin_names {clk rst_n word[*]} -region bottom:*
