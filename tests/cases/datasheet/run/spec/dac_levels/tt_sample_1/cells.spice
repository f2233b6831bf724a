* cells
.subckt biquad VDD VSS
.ends
