* dco_core, extracted
.subckt dco_core VDD VSS
.ends
