* cells
.subckt dco_core VDD VSS
.ends
.subckt biquad VDD VSS
.ends
