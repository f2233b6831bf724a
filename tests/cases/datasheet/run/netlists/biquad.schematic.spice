.subckt biquad VDD VSS
.ends
