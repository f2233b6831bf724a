# Supply rejection lost through the core tail's gate line

After the core tail moved to the 20/1 um finger, psrr still read 39.2 dB at ss_hot (signoff sim
psrr, ss_hot, 2026-12-20). The tank's common mode followed VDD at -13.3 dB, and VBT missed VDD by
-30.7 dB. At the tail's 45 mS that was about half of the core's current change per volt of VDD.
With VBT held ideally at VDD minus a fixed voltage, the common mode fell to -19.0 dB and psrr rose
to 46.1 dB (scratch psrr decks, ss_hot, 2026-12-20).

The 220 tail fingers couple their drain (CT) onto VBT with about 2.3 pF. That figure comes from
the gate current with VBT held ideal, and it is well above the operating point's 0.58 pF of Cgd,
because the tail sits close to the edge of saturation. CT moves almost a volt against VDD per
volt of supply, and the 24 pF bypass did not hold VBT against it.

The VBT bypass went from 24 to 97 pF. psrr then read 42.4 dB at ss_hot, 51.3 at tt, 48.1 at
ss_cold and 54.3 at ff_cold (signoff sim psrr, copy of the project, 2026-12-20). The rest at
ss_hot comes from the tail's output conductance at 0.27 V of VDS, so the 50 dB target needs more
tail headroom or a common-mode level shift that depends less on the tail current.
