* dac_load: rppd loads on OUT and DUMP, and the always-on pedestal on OUT
.subckt dac_load VDD VSS VBP VBPC OUT DUMP

* loads
xrout OUT VSS VSS rppd w=4u l=18.2u                       $ 1.2k, 6 mV for each 5 uA unit
xrdump DUMP VSS VSS rppd w=4u l=18.2u                     $ matches OUT, so both switch sides see the same drop

* pedestal, 17 units always on
* Lifts level 0 to about 0.1 V, where the filter's output sinks still work. One m=17 instance
* carries the mismatch of the sum, which only moves the offset.
xsrc src VBP VDD VDD sg13_lv_pmos w=8u l=2u m=17          $ DAC unit source
xcas com VBPC src VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=17  $ DAC unit cascode
xon OUT VSS com VDD sg13_lv_pmos w=1u l=0.2u m=17         $ DAC unit switch, held on
.ends dac_load
