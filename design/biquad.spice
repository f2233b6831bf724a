* biquad: Tow-Thomas gm-C low-pass, f0 near 2 MHz, Q near 0.7
* Cell A integrates gm (VIN - VOUT) onto ca, and cell B, whose own output is its inverting
* input, makes the lossy integrator onto cb. Every node sits at VIN in DC, so the output follows
* the DAC with the offset of cell A alone. Q = sqrt(cb / ca) with equal gm, and the varactors
* on VOUT (about 15 pF) count as part of cb.
.subckt biquad VDD VSS VBF VIN VOUT
xa VDD VSS VBF VIN VOUT v1 biquad_gm
xca v1 VSS cap_cmim w=30u l=30u m=50                        $ 68 pF
xb VDD VSS VBF v1 VOUT VOUT biquad_gm
xcb VOUT VSS cap_cmim w=30u l=30u m=14                      $ 19 pF, plus the varactors' 15 pF
.ends biquad

* Single-ended gm cell, IOUT = gm (INP - INN), about 0.6 mS
* The input pair sits in its own n-well tied to the tail, so its VSG carries no body effect
* and the inputs reach 0.54 V with 0.15 V left for the tail at 1.14 V.
.subckt biquad_gm VDD VSS VBF INP INN OUT
xtail tail VBF VDD VDD sg13_lv_pmos w=16u l=1u m=4          $ four filter tail fingers, 40 uA
xinp dio INP tail tail sg13_lv_pmos w=64u l=1u ng=8         $ weak inversion, lowest VSG and best gm/Id
xinn OUT INN tail tail sg13_lv_pmos w=64u l=1u ng=8         $ matches xinp
xdio dio dio VSS VSS sg13_lv_nmos w=16u l=2u ng=4           $ low VDS sat, so OUT can reach 0.1 V
xmir OUT dio VSS VSS sg13_lv_nmos w=16u l=2u ng=4           $ matches xdio
.ends biquad_gm
