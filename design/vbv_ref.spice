* vbv_ref: Banba reference from npn13G2 diodes, regulated to 0.93 V, filtered onto the varactor gates

* four diode-connected npn13G2 as separate instances
* The kit draws the HBT area mismatch once per instance (10%, whatever the size), so only
* the number of devices averages it.
.subckt vbv_npn_quad C E
xq1 C C E E npn13G2                                           $ Nx=1, the smallest emitter, so the most instances
xq2 C C E E npn13G2
xq3 C C E E npn13G2
xq4 C C E E npn13G2
.ends vbv_npn_quad

.subckt vbv_ref VDD VSS VBV

* mirror, 0.6 uA a unit
* Every unit sees the same VDS (VDD minus vfix), so the core loop cancels their output
* conductance and none of the mirrored currents follows VDD.
xmp1 d1 pgate VDD VDD sg13_lv_pmos w=8u l=16u m=16            $ branch a, 16 units against 2 for the 8:1 currents
xmp2 d2 pgate VDD VDD sg13_lv_pmos w=8u l=16u m=2             $ branch b; 128 um2 a unit for 0.2% matching at 0.2 V VDSAT
xmp3 d3 pgate VDD VDD sg13_lv_pmos w=8u l=16u m=4             $ reference branch, twice branch b
xmp4 d4 pgate VDD VDD sg13_lv_pmos w=8u l=16u m=2             $ NMOS bias line
xmk1 a vcas d1 VDD sg13_lv_pmos w=8u l=2u m=16                $ cascodes in weak inversion, 0.1 V VDSAT
xmk2 b vcas d2 VDD sg13_lv_pmos w=8u l=2u m=2                 $ same density as xmk1
xmk3 ref vcas d3 VDD sg13_lv_pmos w=8u l=2u m=4              $ 0.14 V of VDS left at ss_cold, enough in weak inversion
xmk4 nbias vcas d4 VDD sg13_lv_pmos w=8u l=2u m=2            $ same density as xmk1
xcpg pgate VDD cap_cmim w=30u l=30u m=12                      $ 16 pF, sets the core loop's crossover near 60 kHz

* cascode gate, one unit current below VDD by I*R
xrfix VDD vfix VSS rppd w=0.5u l=700u                         $ 356k, about 0.3 V of VDS for every mirror unit
xmkb vcas vcas vfix VDD sg13_lv_pmos w=8u l=2u                $ one cascode unit, so its source sits at vfix
xmkbn vcas nbias VSS VSS sg13_lv_nmos w=4u l=16u              $ one unit current, long so it does not follow VDD

* diodes and resistors
* Branch b's shunt resistor is 10% below eight times branch a's, so while both diodes are
* still off b sits below a and the loop keeps raising the current.
* 32 diodes on a and 128 behind xr1: with the 8:1 currents, a density ratio of 32 (90 mV)
xqa0 a VSS vbv_npn_quad
xqa1 a VSS vbv_npn_quad
xqa2 a VSS vbv_npn_quad
xqa3 a VSS vbv_npn_quad
xqa4 a VSS vbv_npn_quad
xqa5 a VSS vbv_npn_quad
xqa6 a VSS vbv_npn_quad
xqa7 a VSS vbv_npn_quad
xqb0 q2 VSS vbv_npn_quad
xqb1 q2 VSS vbv_npn_quad
xqb2 q2 VSS vbv_npn_quad
xqb3 q2 VSS vbv_npn_quad
xqb4 q2 VSS vbv_npn_quad
xqb5 q2 VSS vbv_npn_quad
xqb6 q2 VSS vbv_npn_quad
xqb7 q2 VSS vbv_npn_quad
xqb8 q2 VSS vbv_npn_quad
xqb9 q2 VSS vbv_npn_quad
xqb10 q2 VSS vbv_npn_quad
xqb11 q2 VSS vbv_npn_quad
xqb12 q2 VSS vbv_npn_quad
xqb13 q2 VSS vbv_npn_quad
xqb14 q2 VSS vbv_npn_quad
xqb15 q2 VSS vbv_npn_quad
xqb16 q2 VSS vbv_npn_quad
xqb17 q2 VSS vbv_npn_quad
xqb18 q2 VSS vbv_npn_quad
xqb19 q2 VSS vbv_npn_quad
xqb20 q2 VSS vbv_npn_quad
xqb21 q2 VSS vbv_npn_quad
xqb22 q2 VSS vbv_npn_quad
xqb23 q2 VSS vbv_npn_quad
xqb24 q2 VSS vbv_npn_quad
xqb25 q2 VSS vbv_npn_quad
xqb26 q2 VSS vbv_npn_quad
xqb27 q2 VSS vbv_npn_quad
xqb28 q2 VSS vbv_npn_quad
xqb29 q2 VSS vbv_npn_quad
xqb30 q2 VSS vbv_npn_quad
xqb31 q2 VSS vbv_npn_quad
xr1 b q2 VSS rppd w=1u l=680u                                 $ 175k, PTAT share, sets the temperature slope
xr2a a VSS VSS rppd w=1u l=456u                               $ 117k, CTAT share of branch a
xr2b b VSS VSS rppd w=1u l=3285u                              $ 844k, 0.9 of eight times xr2a
xr3 ref VSS VSS rppd w=1u l=995u                              $ 256k, sets ref to 0.65 V and so VBV
xcref ref VSS cap_cmim w=30u l=30u m=8                        $ 11 pF holds ref against the regulator's input swing

* bias line for the amplifier tails
xmnb nbias nbias VSS VSS sg13_lv_nmos w=2u l=8u m=2           $ two units, 1.2 uA

* core amplifier, pgate rises when b is above a
xma1 amp1_mirror b tail1 VSS sg13_lv_nmos w=10u l=40u         $ 400 um2 for 0.3 mV offset; long for VGS headroom at ss_cold
xma2 pgate a tail1 VSS sg13_lv_nmos w=10u l=40u              $ matched to xma1
xma3 amp1_mirror amp1_mirror VDD VDD sg13_lv_pmos w=8u l=16u  $ mirror unit, so amp1_mirror sits at pgate
xma4 pgate amp1_mirror VDD VDD sg13_lv_pmos w=8u l=16u        $ matched to xma3
xmat tail1 nbias VSS VSS sg13_lv_nmos w=2u l=8u m=2           $ 1.2 uA

* start-up
* The kick holds until about a third of the final current, because below that a sits under
* the amplifier's input range.
xmsu_up start VSS VDD VDD sg13_lv_pmos w=0.5u l=80u          $ 0.13 to 0.3 uA pull-up, always on
xmsu_dn start nbias VSS VSS sg13_lv_nmos w=2u l=8u            $ one unit, overcomes the pull-up above a third of the current
xmi1p start_n start VDD VDD sg13_lv_pmos w=0.5u l=4u          $ two inverters drive the kickers to the rails
xmi1n start_n start VSS VSS sg13_lv_nmos w=0.5u l=4u          $ long pair, little current while switching
xmi2p kick start_n VDD VDD sg13_lv_pmos w=0.5u l=4u           $ same as the first inverter
xmi2n kick start_n VSS VSS sg13_lv_nmos w=0.5u l=4u           $ same as the first inverter
xmsu_k1 pgate kick kick_mid VSS sg13_lv_nmos w=1u l=8u        $ about 4 uA of kick; stacked, so it leaks 2 nA at ff and 105 C
xmsu_k2 kick_mid kick VSS VSS sg13_lv_nmos w=1u l=8u          $ lower half of the stack
xmsu_kc vcas kick VSS VSS sg13_lv_nmos w=0.5u l=8u            $ opens the cascodes, which block the first current

* regulator amplifier, pass_gate rises when fb is above ref
xmr1 amp2_mirror fb tail2 VSS sg13_lv_nmos w=20u l=16u        $ 320 um2 for 0.3 mV offset
xmr2 pass_gate ref tail2 VSS sg13_lv_nmos w=20u l=16u         $ matched to xmr1
xmr3 amp2_mirror amp2_mirror VDD VDD sg13_lv_pmos w=16u l=8u  $ same density as the pass device
xmr4 pass_gate amp2_mirror VDD VDD sg13_lv_pmos w=16u l=8u    $ matched to xmr3
xmrt tail2 nbias VSS VSS sg13_lv_nmos w=2u l=8u m=2           $ 1.2 uA
xmpass reg pass_gate VDD VDD sg13_lv_pmos w=8u l=2u           $ 1 uA, 0.2 V of VSD at 1.14 V
xcm pass_gate comp_mid cap_cmim w=36u l=36u                   $ 2 pF Miller capacitor
xrz comp_mid reg VSS rppd w=0.5u l=150u                       $ 76k puts the Miller zero in the left half plane
xrtop reg fb VSS rppd w=1u l=1064u                            $ 273k over 635k: reg = 1.43 ref
xcff reg fb cap_cmim w=65u l=65u                              $ 6.3 pF cancels the pole of xmr1's gate at fb
xrbot fb VSS VSS rppd w=1u l=2470u                            $ 635k, 1 uA through the divider

* output filter, corner 7 kHz
xrf reg VBV VSS rppd w=0.5u l=1060u                           $ 538k, small enough for the varactors' gate leakage
xcf VBV VSS cap_cmim w=30u l=30u m=32                         $ 43 pF

* fast charge
* The switch bypasses xrf until the timer passes ref, 37 to 70 us after the supply ramp, so
* the filter and the varactor gates charge from reg instead of through 538k.
xmbp pbias pbias VDD VDD sg13_lv_pmos w=8u l=16u              $ own diode, so the timer and comparator swing nothing onto pgate
xmbn pbias nbias VSS VSS sg13_lv_nmos w=2u l=8u               $ one unit current
xmt timer pbias VDD VDD sg13_lv_pmos w=1u l=16u               $ about 0.1 uA into the timer capacitor
xct timer VSS cap_cmim w=30u l=30u m=6                        $ 8 pF
xmc1 VDD ref tail3 VSS sg13_lv_nmos w=4u l=2u                 $ comparator pair, offset irrelevant to a timer
xmc2 cmp_out timer tail3 VSS sg13_lv_nmos w=4u l=2u          $ matched to xmc1
xmc4 cmp_out pbias VDD VDD sg13_lv_pmos w=8u l=16u            $ half the tail, trips where timer crosses ref
xmct tail3 nbias VSS VSS sg13_lv_nmos w=2u l=8u m=2           $ 1.2 uA
xmc5 switch_gate cmp_out VDD VDD sg13_lv_pmos w=4u l=1u       $ overpowers xmc6 once cmp_out falls
xmc6 switch_gate nbias VSS VSS sg13_lv_nmos w=2u l=8u         $ 0.6 uA holds the switch on until the trip
xmsw VBV switch_gate reg VDD sg13_lv_pmos w=2u l=0.5u         $ 5k on; wider would cost phase margin with xcf on reg

.ends vbv_ref
