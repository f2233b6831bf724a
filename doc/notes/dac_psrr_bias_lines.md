# Supply rejection lost on the unit source line

With a 48 pF bypass on VBP and 16 pF on VBPC, psrr read 52.4 dB at tt but 37.1 dB at ss_hot
(signoff sim psrr, 2026-12-19). At 1 MHz the VBP line followed VDD only to -58 dB because of the
60 fF of wire to VSS on the top level, and each unit's source moves 10% per volt of VSG error,
so the line alone cost 1.3% per volt of unit current. VBPC followed to -36 dB because the 81
cascodes' gate-drain capacitance goes to com, which is held by the switches relative to VSS.

The bypasses went to 97 pF on VBP and 48 pF on VBPC. With a stand-in varactor pair instead of
the core, rejection at ss_hot rose from 48.1 to 49.1 dB (scratch deck, 2026-12-20). What remains
is the units' own coupling through the cascode, whose gate-channel capacitance partly moves to
the drain at the 0.3 V VSD that the switches leave it, about 0.8% per volt at 1 MHz.

With the core as the load, the tank common mode moves by -17 dB at tt and -9 dB at ss_cold
relative to VDD, because the tail runs near triode (see core_tail_pushing.md), and the
varactors carry it onto vctrl. psrr then reads 49.0 dB at tt, 42.4 dB at ss_cold, 36.0 dB at
ss_hot and 53.8 dB at ff_cold (signoff sim psrr, 2026-12-20). ss_hot missed the 40 dB limit
until the tail's finger and its VBT bypass were fixed (core_tail_pushing.md and
core_tail_gate_coupling.md).
