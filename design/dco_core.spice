* dco_core: NMOS cross-coupled LC core with PMOS tail, varactors and 4-bit coarse bank

.subckt dco_core VDD VSS VBT VCTRL VREF C0 C1 C2 C3 TP TN CT

* tail
xtail CT VBT VDD VDD sg13_lv_pmos w=4400u l=1u ng=220       $ 220 of the VBT finger, 5.5 mA, 1 um for headroom and ro
xcct CT VSS cap_cmim w=40u l=40u                             $ 2.4 pF, holds CT at 2f

* cross-coupled pair
xmp TP TN CS VSS sg13_lv_nmos w=1000u l=0.13u ng=200         $ gm 44 mS at ss_hot for start-up at COARSE 15
xmn TN TP CS VSS sg13_lv_nmos w=1000u l=0.13u ng=200         $ 5 um fingers give the most gm per width

* common-source level shift
* The oscillating tank sits about 0.1 V below the pair's static VGS, and with its swing the
* varactors reached their C-V minimum near VCTRL 0.4 V. The source resistor lifts the tank
* common mode by 0.36 V, referenced to VSS and set by the tail current.
xrcs CS VSS VSS rppd w=20u l=4.8u                            $ 66 Ohm, 0.28 mA/um
xccs CS VSS cap_cmim w=58u l=58u                             $ 5 pF, 9 Ohm at 2f against 66 Ohm

* varactors
xvp VCTRL TP VCTRL VCTRL sg13_lv_pmos w=1630u l=0.5u ng=815   $ 145 MHz/V at VCTRL 0.29 V, tt
xvn VCTRL TN VCTRL VCTRL sg13_lv_pmos w=1630u l=0.5u ng=815   $ 0.5 um trades tuning ratio against well resistance

* fixed tank capacitance
xcfix TP TN cap_cmim w=45.8u l=45.8u                         $ 3.2 pF, sets COARSE 8 at 1.80 GHz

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
