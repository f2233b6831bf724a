* gainslope-dco top: leaves, coil and estimated wire loads
.subckt gainslope_dco VDD VSS IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 C0 C1 C2 C3 OUTP OUTN
xbias VDD VSS IREF vbp vbpc vbf vbt vbb vbg vref dco_bias
xvbv VDD VSS vbv vbv_ref
xdac VDD VSS vbp vbpc T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 dacout dump dac_array
xload VDD VSS vbp vbpc dacout dump dac_load
xfilter VDD VSS vbf dacout vctrl biquad
xcore VDD VSS vbt vbv vctrl vref C0 C1 C2 C3 tp tn ct dco_core
xcoil tp tn ct coil
xbuffer VDD VSS vbb vbg tp tn OUTP OUTN cml_buf
xwires VSS vbp vbpc vbf vbt vbb vbg vref vbv dacout dump vctrl OUTP OUTN gainslope_wires
.ends gainslope_dco

* estimated wire loads
* Routes are estimated from the floorplan: the 64 units and the pedestal in two rows beside the
* load, the filter between them and the core, bias lines along the row. Each drawn leaf drops
* its own entries once its extraction carries them, so the tank nodes of the drawn core have none.
.subckt gainslope_wires VSS vbp vbpc vbf vbt vbb vbg vref vbv dacout dump vctrl outp outn
cw_vbp vbp VSS 60f
cw_vbpc vbpc VSS 60f
cw_vbf vbf VSS 20f
cw_vbt vbt VSS 30f
cw_vbb vbb VSS 20f
cw_vbg vbg VSS 20f
cw_vref vref VSS 30f
cw_vbv vbv VSS 30f
cw_dacout dacout VSS 80f
cw_dump dump VSS 80f
cw_vctrl vctrl VSS 40f
cw_outp outp VSS 20f
cw_outn outn VSS 20f
.ends gainslope_wires
