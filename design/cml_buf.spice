* cml_buf: CML buffer, AC-coupled from the tank

.subckt cml_buf VDD VSS VBB VBG INP INN OUTP OUTN

* coupling and gate bias
xccp INP gp cap_cmim w=25u l=25u                  $ 0.94 pF, 7x the pair's input capacitance
xccn INN gn cap_cmim w=25u l=25u
xrgp VBG gp VSS rppd w=0.5u l=20u                 $ 10.5k, high-pass corner near 15 MHz
xrgn VBG gn VSS rppd w=0.5u l=20u

* pair and loads
xm1 OUTN gp tail VSS sg13_lv_nmos w=50u l=0.13u ng=25    $ small drain for an output pole above 4 GHz
xm2 OUTP gn tail VSS sg13_lv_nmos w=50u l=0.13u ng=25
xrl1 VDD OUTN VSS rppd w=2u l=2.8u                 $ 400 Ohm, 0.44 V differential at 1.1 mA
xrl2 VDD OUTP VSS rppd w=2u l=2.8u

* tail
xtail tail VBB VSS VSS sg13_lv_nmos w=120u l=0.5u ng=60  $ 60 of the VBB finger, 1.2 mA
.ends cml_buf
