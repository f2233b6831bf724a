* dac_load: rppd loads on OUT and DUMP, and the always-on pedestal on OUT
.subckt dac_load VDD VSS VBP VBPC OUT DUMP

* loads
* The DAC step is set here alone, by the length of xrout (and xrdump with it).
xrout OUT VSS VSS rppd w=4u l=8.2u                        $ 0.55k, 2.6 mV a unit at tt
xrdump DUMP VSS VSS rppd w=4u l=8.2u                      $ matches OUT, so both switch sides see the same drop

* pedestal, 42 units always on
* Lifts level 0 to 0.1 V or more at ff_cold, where the filter's output sinks still work, and puts
* level 32 near 0.2 V at tt. One m=42 instance carries the mismatch of the sum, which only
* moves the offset. The cascodes drive OUT directly, without the units' held-on switch, because
* the switch leaves them 0.2 V of VSD at ss_hot and their output conductance then carried VDD
* onto OUT.
xsrc src VBP VDD VDD sg13_lv_pmos w=8u l=2u m=42          $ DAC unit source
xcas OUT VBPC src VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=42  $ DAC unit cascode
.ends dac_load
