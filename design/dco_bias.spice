* dco_bias: bias lines of the DAC, filter, core and buffer, mirrored from IREF
.subckt dco_bias VDD VSS IREF VBP VBPC VBF VBT VBB VBG VREF

* reference diode and cascode gate
* IREF sets the cascode gate VNC at the pin, and rnc drops it to the mirror gate VBN so that
* every mirror device sits near 0.2 V VDS.
xmnr_c nr_d IREF nr_s VSS sg13_lv_nmos w=16u l=2u          $ wide cascode, low VGS for headroom
xmnr nr_s nr_d VSS VSS sg13_lv_nmos w=16u l=4u             $ mirror unit, 10 uA, long for ro and matching
xrnc IREF nr_d VSS rppd w=0.5u l=36u                       $ about 19k

* NMOS line filters
xrn_vbn nr_d vbn VSS rppd w=0.5u l=190u                    $ 100k isolates the diode from its bypass
xcn_vbn vbn VSS cap_cmim w=30u l=30u m=12                  $ 16 pF, wC = 10/(100k + 1/gm) at 1 MHz
xrn_vnc IREF vnc VSS rppd w=0.5u l=190u                    $ 100k
xcn_vnc vnc VSS cap_cmim w=30u l=30u m=12                  $ 16 pF

* cascoded NMOS legs into the PMOS diodes
xmnp_c pb_d vnc np_s VSS sg13_lv_nmos w=16u l=2u           $ VBP leg cascode
xmnp np_s vbn VSS VSS sg13_lv_nmos w=16u l=4u              $ VBP leg, 10 uA
xmnt_c tb_d vnc nt_s VSS sg13_lv_nmos w=16u l=2u m=5       $ VBT leg cascode
xmnt nt_s vbn VSS VSS sg13_lv_nmos w=16u l=4u m=5          $ VBT leg, 50 uA
xmnf_c fb_d vnc nf_s VSS sg13_lv_nmos w=16u l=2u           $ VBF leg cascode
xmnf nf_s vbn VSS VSS sg13_lv_nmos w=16u l=4u              $ VBF leg, 10 uA

* DAC unit source line
* The rppd of every PMOS line is drawn over an n-well tied to VDD, so its body capacitance
* bypasses the line to its own rail instead of coupling VSS into it.
* Two DAC units with their cascodes, as a cascoded diode, so the source VDS matches the array.
xmps ps_s pb_d VDD VDD sg13_lv_pmos w=8u l=2u m=2          $ DAC unit source, 5 uA each
xmpc pb_d pc_d ps_s VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=2  $ DAC unit cascode
xrp_vbp pb_d VBP VDD rppd w=0.5u l=760u                    $ 400k, all 81 units share this line's noise
xcp_vbp VBP VDD cap_cmim w=30u l=30u m=72                  $ 97 pF against the wire and gate capacitance to VSS

* DAC unit cascode line
* A second replica stack with rpc between its drain and the cascode gate. The drop across rpc
* sets the source VDS of every unit near 0.27 V. At ss_cold the sink's cascode runs near
* triode, which only loosens the DC tracking of a cascode gate.
xmqs qs_s qb_d VDD VDD sg13_lv_pmos w=8u l=2u m=2          $ DAC unit source
xmqc qb_d pc_d qs_s VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=2  $ DAC unit cascode
xrpc qb_d pc_d VDD rppd w=0.5u l=52u                       $ 27k, 0.27 V at 10 uA
xmnq_c pc_d vnc nq_s VSS sg13_lv_nmos w=16u l=2u           $ 10 uA sink cascode
xmnq nq_s vbn VSS VSS sg13_lv_nmos w=16u l=4u              $ 10 uA sink
xrp_vbpc pc_d VBPC VDD rppd w=0.5u l=190u                  $ 100k
xcp_vbpc VBPC VDD cap_cmim w=30u l=30u m=36                $ 48 pF against the 81 cascodes' gate-drain capacitance

* core tail line
xmpt tb_d tb_d VDD VDD sg13_lv_pmos w=40u l=1u ng=2        $ two core tail fingers, 25 uA each
xrp_vbt tb_d VBT VDD rppd w=0.5u l=380u                    $ 200k against the diode's 0.5 mS
xcp_vbt VBT VDD cap_cmim w=30u l=30u m=72                  $ 97 pF against the tail's 2.3 pF of gate-drain coupling

* filter tail line
xmpf fb_d fb_d VDD VDD sg13_lv_pmos w=16u l=1u             $ one biquad tail finger at 10 uA
xrp_vbf fb_d VBF VDD rppd w=0.5u l=190u                    $ 100k
xcp_vbf VBF VDD cap_cmim w=30u l=30u m=36                  $ 48 pF against the biquad tails' gate-drain capacitance

* buffer tail line
xmbs bs_s VBP VDD VDD sg13_lv_pmos w=8u l=2u m=4           $ four DAC unit sources, 20 uA
xmbc bb_d VBPC bs_s VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=4  $ their cascodes
xmnb bb_d bb_d VSS VSS sg13_lv_nmos w=2u l=0.5u            $ one buffer tail finger at 20 uA
xrn_vbb bb_d VBB VSS rppd w=0.5u l=190u                    $ 100k
xcn_vbb VBB VSS cap_cmim w=30u l=30u m=12                  $ 16 pF

* buffer gate bias, 0.9 V
* Uncascoded: at 1.14 V and the slow resistor corner a cascode would push the source into triode.
xmgs VBG VBP VDD VDD sg13_lv_pmos w=8u l=2u                $ one DAC unit source, 5 uA
xrg VBG VSS VSS rppd w=0.5u l=346u                         $ 180k, leaves the buffer tail 80 mV or more
xcg VBG VSS cap_cmim w=30u l=30u m=8                       $ 11 pF, wC = 10/180k at 1 MHz

* coarse bank off-state level, 0.5 V
xmrs rs_s VBP VDD VDD sg13_lv_pmos w=8u l=2u               $ one DAC unit source, 5 uA
xmrc VREF VBPC rs_s VDD sg13_lv_pmos w=4u l=0.5u ng=2      $ its cascode
xrr VREF VSS VSS rppd w=0.5u l=192u                        $ 100k
xcr VREF VSS cap_cmim w=30u l=30u m=12                     $ 16 pF
.ends dco_bias
