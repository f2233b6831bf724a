* dac_unit: 5 uA cascoded PMOS source steered to OUT or DUMP
.subckt dac_unit VDD VSS VBP VBPC D OUT DUMP

* source and cascode, same devices as the replica in dco_bias
xsrc src VBP VDD VDD sg13_lv_pmos w=8u l=2u          $ 16 um2 for about 0.6% sigma(I)/I
xcas com VBPC src VDD sg13_lv_pmos w=4u l=0.5u ng=2  $ shared drain keeps the VDD-tied junction small

* steering pair
* Narrow switches need about 0.63 V VSG, so com sits above the top level and both switches stay
* saturated. com then hardly moves when the unit is steered, which also keeps DC sweeps of the
* array from falling into gmin stepping at the top levels.
xout OUT dn com VDD sg13_lv_pmos w=1u l=0.2u         $ on for D high, VSG near 0.63 V keeps com above OUT
xdump DUMP dp com VDD sg13_lv_pmos w=1u l=0.2u       $ on for D low

* driver
xinv1p dn D VDD VDD sg13_lv_pmos w=1u l=0.13u        $ small inverter, one switch gate of load
xinv1n dn D VSS VSS sg13_lv_nmos w=0.5u l=0.13u      $ half the PMOS width for a mid-rail threshold
xinv2p dp dn VDD VDD sg13_lv_pmos w=1u l=0.13u       $ as xinv1p
xinv2n dp dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ as xinv1n
.ends dac_unit
