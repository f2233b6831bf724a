* biquad: Tow-Thomas gm-C low-pass onto VCTRL, f0 near 2 MHz, Q near 0.7
.subckt biquad VDD VSS VBF VIN VOUT

* lossless integrator
xa VDD VSS VBF VIN VOUT v1 biquad_gm
xca v1 VSS cap_cmim w=30u l=30u m=50                   $ 68 pF, Q = sqrt(cb / ca) near 0.6

* lossy integrator
* Cell B takes its own output as the inverting input. With equal gm, Q = sqrt(cb / ca), and the
* core's varactors on VCTRL (about 7 pF at tt) are part of cb.
xb VDD VSS VBF v1 VOUT VOUT biquad_gm
xcb VOUT VSS cap_cmim w=30u l=30u m=14                 $ 19 pF, plus the varactors' 7 pF
.ends biquad

* gm cell, IOUT = gm (INP - INN), about 0.7 mS
* The input pair sits in its own n-well tied to the tail, so its VSG carries no body effect
* and the inputs reach 0.54 V with 0.15 V left for the tail at 1.14 V.
.subckt biquad_gm VDD VSS VBF INP INN OUT
xtail tail VBF VDD VDD sg13_lv_pmos w=16u l=1u m=8     $ eight filter tail fingers, 80 uA
xinp dio INP tail tail sg13_lv_pmos w=128u l=1u ng=16  $ near weak inversion, lowest VSG and best gm/Id
xinn OUT INN tail tail sg13_lv_pmos w=128u l=1u ng=16  $ matches xinp
xdio dio dio VSS VSS sg13_lv_nmos w=64u l=4u ng=8      $ low VDS sat, so OUT can reach 0.1 V
xmir OUT dio VSS VSS sg13_lv_nmos w=64u l=4u ng=8      $ matches xdio
.ends biquad_gm
