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
* A rise and a fall of D must hand the current over alike, because whatever differs is rectified
* by the number of units that change. Each switch gate is turned on by a rising request through
* the NMOS of its own NOR, and turned off through the other NOR once the other gate has fallen, so
* the pair never turns both off and the two hand-overs run through mirrored devices. The request
* for OUT passes two inverters, the request for DUMP one inverter behind a transmission gate. The
* gate leaves the DUMP request a little late on purpose: the steering pair itself loses charge in
* proportion to OUT's height above DUMP, and the offset centres levels 16 and 32 about zero.
xrqap dbar D VDD VDD sg13_lv_pmos w=0.42u l=0.17u    $ threshold 12 to 41 mV under VDD/2, xpass absorbs it
xrqan dbar D VSS VSS sg13_lv_nmos w=0.3u l=0.17u     $ longer than minimum, so its edge is as slow as dpass's
xrqbp out_on dbar VDD VDD sg13_lv_pmos w=0.42u l=0.13u  $ drives one NOR input, as xrqcp does
xrqbn out_on dbar VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ 0.42/0.3 centres the threshold at minimum length
xpassn dpass VDD D VSS sg13_lv_nmos w=0.15u l=0.215u $ always on, stands in for xrqa's delay
xpassp dpass VSS D VDD sg13_lv_pmos w=0.3u l=0.215u  $ length sets the net share, 5 nm moves it 0.01 to 0.016%
xrqcp dump_on dpass VDD VDD sg13_lv_pmos w=0.42u l=0.13u  $ same as xrqbp, so both requests rise alike
xrqcn dump_on dpass VSS VSS sg13_lv_nmos w=0.3u l=0.13u   $ same as xrqbn

* NOR latch, dn = NOR(out_on, dp) and dp = NOR(dump_on, dn)
xnop1 nor_out out_on VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ series pair sets the turn-off, alike on both sides
xnop2 dn dp nor_out VDD sg13_lv_pmos w=0.45u l=0.13u         $ the later input, next to the output
xnon1 dn out_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u         $ turns OUT on, narrow for a small supply charge
xnon2 dn dp VSS VSS sg13_lv_nmos w=0.15u l=0.13u             $ as xnon1
xndp1 nor_dump dump_on VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ mirror of the OUT side
xndp2 dp dn nor_dump VDD sg13_lv_pmos w=0.45u l=0.13u        $ as xnop2
xndn1 dp dump_on VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ turns DUMP on, as xnon1
xndn2 dp dn VSS VSS sg13_lv_nmos w=0.15u l=0.13u            $ as xnon2
.ends dac_unit
