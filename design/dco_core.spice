* dco_core: NMOS cross-coupled LC core with PMOS tail, AC-coupled varactors and 4-bit coarse bank

.subckt dco_core VDD VSS VBT VBV VCTRL VREF C0 C1 C2 C3 TP TN CT

* tail
xtail CT VBT VDD VDD sg13_lv_pmos w=4400u l=1u ng=220       $ 220 of the VBT finger, 5.5 mA, 1 um for headroom and ro
xcct CT VSS cap_cmim w=40u l=40u                             $ 2.4 pF, holds CT at 2f

* cross-coupled pair
xmp TP TN VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=200        $ gm 44 mS at ss_hot for start-up at COARSE 15
xmn TN TP VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=200        $ 5 um fingers give the most gm per width

* varactors
* The gates take the tank through cc and sit on VBV through rv, so VGB = VBV - VCTRL does not
* carry the pair's VGS. Source, drain and well stay on VCTRL.
xvp VCTRL GP VCTRL VCTRL sg13_lv_pmos w=1630u l=0.5u ng=815   $ 4.9 pF at VGB 0.73 V, where the corners' slopes cross
xvn VCTRL GN VCTRL VCTRL sg13_lv_pmos w=1630u l=0.5u ng=815   $ 0.5 um trades tuning ratio against well resistance
xccp TP GP cap_cmim w=68u l=68u m=4                          $ 28 pF, about 5 times the varactor
xccn TN GN cap_cmim w=68u l=68u m=4
xrvp GP VBV VSS rppd w=0.5u l=380u                           $ 200k, gate noise and tank loss below the budget
xrvn GN VBV VSS rppd w=0.5u l=380u

* fixed tank capacitance
xcfix TP TN cap_cmim w=16.6u l=16.6u m=6                     $ six bank units, 2.5 pF, sets COARSE 8 near 1.80 GHz

* coarse bank, binary weighted
xb0 VDD VSS VREF C0 TP TN dco_bank_bit n=1
xb1 VDD VSS VREF C1 TP TN dco_bank_bit n=2
xb2 VDD VSS VREF C2 TP TN dco_bank_bit n=4
xb3 VDD VSS VREF C3 TP TN dco_bank_bit n=8
.ends dco_core

* one bit of the bank: n units of a capacitor pair and its switch
.subckt dco_bank_bit VDD VSS VREF EN TP TN n=1
xcp TP a cap_cmim w=16.6u l=16.6u m={n}                      $ 0.42 pF a side, 22 MHz a unit at 1.8 GHz
xcn TN b cap_cmim w=16.6u l=16.6u m={n}
xsw a EN b VSS sg13_lv_nmos w={80u*n} l=0.13u ng={40*n}      $ 8 Ohm a unit (11 at ss_hot), unit Q 55 at 1.6 GHz

* on: plates clamped to VSS
* The tank common mode drops as the core starts, and without the clamps the plates of an on
* bit recovered through the bias resistors over tens of ns, moving the switch resistance.
xpda a EN VSS VSS sg13_lv_nmos w={2u*n} l=0.13u ng={n}      $ 330 Ohm, 0.15 ns on the unit capacitor
xpdb b EN VSS VSS sg13_lv_nmos w={2u*n} l=0.13u ng={n}

* off: plates held at VREF
* The PMOS passes VREF with only VREF of gate drive, which is enough to hold capacitor plates.
xref bias EN VREF VREF sg13_lv_pmos w={2u*n} l=0.13u ng={n}  $ own n-well at VREF
xra a bias VSS rppd w=0.5u l=38u m={n}                       $ 20k a unit, below 3% of tank loss at COARSE 0
xrb b bias VSS rppd w=0.5u l=38u m={n}
.ends dco_bank_bit
