buffer: swing into 50 fF at both ends of the band, tail headroom and output pole
.include design/gainslope_dco.spice

* COARSE 6 lands nearest 1.85 GHz and COARSE 10 nearest 1.75 GHz at mid level, typical corner
.param code=6
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias

* control node at mid level behind the biquad's output impedance
vctrlsrc vset 0 0.29
rctrl vset vctrl 20k

* coarse pins
vc0 c0s 0 {vdd*bit0}
vc1 c1s 0 {vdd*bit1}
vc2 c2s 0 {vdd*bit2}
vc3 c3s 0 {vdd*bit3}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k

xcore vdd 0 vbt vctrl vref c0 c1 c2 c3 tp tn ct dco_core
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
cloadp outp 0 50f
cloadn outn 0 50f
xwires 0 vbp vbpc vbf vbt vbb vbg vref 0 0 vctrl tp tn ct outp outn gainslope_wires

* Start near the final amplitude: 20 mA for 0.1 ns puts about 0.2 V across the tank.
* The same Norton source carries the AC stimulus, and the tank is then the buffer's source.
ikick tn tp dc 0 ac 1m pulse(0 20m 0.1n 20p 20p 80p 1)
rkick tp tn 100k

* Trapezoidal integration holds the tank's phase at a 10 ps step as well as gear does at 2 ps.
.option method=trap

.control
save v(tp) v(tn) v(outp) v(outn) v(ct)
setplot const
let lowest = 1e3
op
let ct_op = v(ct)
if (ct_op < 0.4) | (ct_op > 1.1)
  echo "operating point failed: CT at $&ct_op V"
  quit 1
end
let vds_tail = @n.xbuffer.xtail.nsg13_lv_nmos[vds]
let vdsat_tail = @n.xbuffer.xtail.nsg13_lv_nmos[vdss]
let headroom = (vds_tail - vdsat_tail) * 1e3
echo "tail_headroom_mv = $&headroom"

* output pole: transfer from the buffer's input pins, so the tank drops out
ac dec 50 10meg 20g
let gain = mag((v(outp) - v(outn)) / (v(tp) - v(tn)))
let peak = -1
meas ac peak max gain > /dev/null
if peak <= 0
  echo "gain measure failed"
  quit 1
end
let corner = peak / sqrt(2)
let pole = -1
meas ac pole when gain=corner fall=last > /dev/null
if pole <= 0
  echo "pole measure failed"
  quit 1
end
let pole_ghz = pole / 1e9
echo "out_pole_ghz = $&pole_ghz"

* swing at each end of the band
foreach setting 6 10
  alterparam code=$setting
  reset
  tran 10p 35n 0 10p
  let out = v(outp) - v(outn)
  let earlier = -1
  let settled = -1
  meas tran earlier max out from=15n to=25n > /dev/null
  meas tran settled max out from=25n to=35n > /dev/null
  if (earlier <= 0) | (settled <= 0)
    echo "swing measure failed at COARSE $setting"
    quit 1
  end
  let drift_pct = abs(settled - earlier) / settled * 100
  let swing = settled * 1e3
  echo "COARSE $setting: buffer output $&swing mV, moved $&drift_pct % over 10 ns"
  if swing < lowest
    let const.lowest = swing
  end
end
echo "swing_mv = $&lowest"
.endc
.end
