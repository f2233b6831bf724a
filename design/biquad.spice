* biquad: Tow-Thomas gm-C low-pass onto VCTRL, f0 near 2.3 MHz at tt, Q near 0.7
.subckt biquad VDD VSS VBF VIN VOUT

* lossless integrator
xa VDD VSS VBF VIN VOUT v1 biquad_gm
xca v1 VSS cap_cmim w=30u l=30u m=125                  $ 169 pF, with cb sets f0 and Q

* lossy integrator
* Cell B takes its own output as the inverting input. With equal gm, Q = sqrt(cb / ca), and the
* core's varactors on VCTRL (about 8 pF through their coupling capacitors) are part of cb.
xb VDD VSS VBF v1 VOUT VOUT biquad_gm
xcb VOUT VSS biquad_output_load
.ends biquad

* output capacitor, also placed on VCTRL by the core transients, which have no biquad
.subckt biquad_output_load OUT VSS
xc OUT VSS cap_cmim w=30u l=30u m=51                   $ 69 pF, plus the varactors
.ends biquad_output_load

* gm cell, IOUT = gm (INP - INN), about 1.7 mS
* The cells run 2.5 times the current that f0 alone needs, with ca and cb scaled to match,
* because their own noise dominates VCTRL at 1 MHz and the AC-coupled varactors' Kv weighs it.
* The input pair sits in its own n-well tied to the tail, so its VSG carries no body effect
* and the inputs reach 0.54 V with 0.15 V left for the tail at 1.14 V.
.subckt biquad_gm VDD VSS VBF INP INN OUT
xtail tail VBF VDD VDD sg13_lv_pmos w=16u l=1u m=20    $ twenty filter tail fingers, 200 uA
xinp dio INP tail tail sg13_lv_pmos w=320u l=1u ng=40  $ near weak inversion, lowest VSG and best gm/Id
xinn OUT INN tail tail sg13_lv_pmos w=320u l=1u ng=40  $ matches xinp
xdio dio dio VSS VSS sg13_lv_nmos w=320u l=2u ng=40    $ weak inversion, so OUT stays out of triode down to 0.1 V
xmir OUT dio VSS VSS sg13_lv_nmos w=320u l=2u ng=40    $ matches xdio
.ends biquad_gm
