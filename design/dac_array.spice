* dac_array: 64 dac_unit instances, written by design/dac_array.py
* Separate instances, because copies made with m share one mismatch draw.
.subckt dac_array VDD VSS VBP VBPC
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ OUT DUMP
xu0 VDD VSS VBP VBPC T0 OUT DUMP dac_unit
xu1 VDD VSS VBP VBPC T1 OUT DUMP dac_unit
xu2 VDD VSS VBP VBPC T2 OUT DUMP dac_unit
xu3 VDD VSS VBP VBPC T3 OUT DUMP dac_unit
xu4 VDD VSS VBP VBPC T4 OUT DUMP dac_unit
xu5 VDD VSS VBP VBPC T5 OUT DUMP dac_unit
xu6 VDD VSS VBP VBPC T6 OUT DUMP dac_unit
xu7 VDD VSS VBP VBPC T7 OUT DUMP dac_unit
xu8 VDD VSS VBP VBPC T8 OUT DUMP dac_unit
xu9 VDD VSS VBP VBPC T9 OUT DUMP dac_unit
xu10 VDD VSS VBP VBPC T10 OUT DUMP dac_unit
xu11 VDD VSS VBP VBPC T11 OUT DUMP dac_unit
xu12 VDD VSS VBP VBPC T12 OUT DUMP dac_unit
xu13 VDD VSS VBP VBPC T13 OUT DUMP dac_unit
xu14 VDD VSS VBP VBPC T14 OUT DUMP dac_unit
xu15 VDD VSS VBP VBPC T15 OUT DUMP dac_unit
xu16 VDD VSS VBP VBPC T16 OUT DUMP dac_unit
xu17 VDD VSS VBP VBPC T17 OUT DUMP dac_unit
xu18 VDD VSS VBP VBPC T18 OUT DUMP dac_unit
xu19 VDD VSS VBP VBPC T19 OUT DUMP dac_unit
xu20 VDD VSS VBP VBPC T20 OUT DUMP dac_unit
xu21 VDD VSS VBP VBPC T21 OUT DUMP dac_unit
xu22 VDD VSS VBP VBPC T22 OUT DUMP dac_unit
xu23 VDD VSS VBP VBPC T23 OUT DUMP dac_unit
xu24 VDD VSS VBP VBPC T24 OUT DUMP dac_unit
xu25 VDD VSS VBP VBPC T25 OUT DUMP dac_unit
xu26 VDD VSS VBP VBPC T26 OUT DUMP dac_unit
xu27 VDD VSS VBP VBPC T27 OUT DUMP dac_unit
xu28 VDD VSS VBP VBPC T28 OUT DUMP dac_unit
xu29 VDD VSS VBP VBPC T29 OUT DUMP dac_unit
xu30 VDD VSS VBP VBPC T30 OUT DUMP dac_unit
xu31 VDD VSS VBP VBPC T31 OUT DUMP dac_unit
xu32 VDD VSS VBP VBPC T32 OUT DUMP dac_unit
xu33 VDD VSS VBP VBPC T33 OUT DUMP dac_unit
xu34 VDD VSS VBP VBPC T34 OUT DUMP dac_unit
xu35 VDD VSS VBP VBPC T35 OUT DUMP dac_unit
xu36 VDD VSS VBP VBPC T36 OUT DUMP dac_unit
xu37 VDD VSS VBP VBPC T37 OUT DUMP dac_unit
xu38 VDD VSS VBP VBPC T38 OUT DUMP dac_unit
xu39 VDD VSS VBP VBPC T39 OUT DUMP dac_unit
xu40 VDD VSS VBP VBPC T40 OUT DUMP dac_unit
xu41 VDD VSS VBP VBPC T41 OUT DUMP dac_unit
xu42 VDD VSS VBP VBPC T42 OUT DUMP dac_unit
xu43 VDD VSS VBP VBPC T43 OUT DUMP dac_unit
xu44 VDD VSS VBP VBPC T44 OUT DUMP dac_unit
xu45 VDD VSS VBP VBPC T45 OUT DUMP dac_unit
xu46 VDD VSS VBP VBPC T46 OUT DUMP dac_unit
xu47 VDD VSS VBP VBPC T47 OUT DUMP dac_unit
xu48 VDD VSS VBP VBPC T48 OUT DUMP dac_unit
xu49 VDD VSS VBP VBPC T49 OUT DUMP dac_unit
xu50 VDD VSS VBP VBPC T50 OUT DUMP dac_unit
xu51 VDD VSS VBP VBPC T51 OUT DUMP dac_unit
xu52 VDD VSS VBP VBPC T52 OUT DUMP dac_unit
xu53 VDD VSS VBP VBPC T53 OUT DUMP dac_unit
xu54 VDD VSS VBP VBPC T54 OUT DUMP dac_unit
xu55 VDD VSS VBP VBPC T55 OUT DUMP dac_unit
xu56 VDD VSS VBP VBPC T56 OUT DUMP dac_unit
xu57 VDD VSS VBP VBPC T57 OUT DUMP dac_unit
xu58 VDD VSS VBP VBPC T58 OUT DUMP dac_unit
xu59 VDD VSS VBP VBPC T59 OUT DUMP dac_unit
xu60 VDD VSS VBP VBPC T60 OUT DUMP dac_unit
xu61 VDD VSS VBP VBPC T61 OUT DUMP dac_unit
xu62 VDD VSS VBP VBPC T62 OUT DUMP dac_unit
xu63 VDD VSS VBP VBPC T63 OUT DUMP dac_unit
.ends dac_array
