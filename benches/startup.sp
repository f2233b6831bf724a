startup: core, coil and buffer from a 1 mV differential kick at COARSE 15
.include design/gainslope_dco.spice

* supply and reference
vsup vdd 0 {vdd}
iref vdd iref 10u
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias

* control node behind the biquad's output impedance
vctrlsrc vset 0 0.29
rctrl vset vctrl 20k

* COARSE 15, the most capacitance and the slowest start
vcoarse coarse 0 {vdd}
rc0 coarse c0 1k
rc1 coarse c1 1k
rc2 coarse c2 1k
rc3 coarse c3 1k

xcore vdd 0 vbt vctrl vref c0 c1 c2 c3 tp tn ct dco_core
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
cloadp outp 0 50f
cloadn outn 0 50f
xwires 0 vbp vbpc vbf vbt vbb vbg vref 0 0 vctrl tp tn ct outp outn gainslope_wires

* kick: 100 uA for 0.1 ns into about 10 pF differential is 1 mV
vkick kickp kickn pulse(0 10 0.1n 20p 20p 80p 1)
rkickp tp kickp 50k
rkickn kickn tn 50k

* Trapezoidal integration holds the tank's phase at a 10 ps step as well as gear does at 2 ps.
.option method=trap

.control
save v(tp) v(tn) v(ct)
op
let ct_op = v(ct)
let gm_pair = @n.xcore.xmp.nsg13_lv_nmos[gm]
if (ct_op < 0.4) | (ct_op > 1.1)
  echo "operating point failed: CT at $&ct_op V"
  quit 1
end
let gm_ms = gm_pair * 1e3
echo "pair_gm_ms = $&gm_ms"

tran 10p 70n 0 10p
let diff = v(tp) - v(tn)

* envelope over the last two 10 ns windows
let earlier = -1
let settled = -1
meas tran earlier max diff from=50n to=60n > /dev/null
meas tran settled max diff from=60n to=70n > /dev/null
if (earlier <= 0) | (settled <= 0)
  echo "envelope measure failed"
  quit 1
end
let drift = abs(settled - earlier) / settled

* 90% of the settled amplitude, from the kick
let startup = 1000
if settled >= 0.2
  let target = 0.9 * settled
  let t90 = -1
  meas tran t90 when diff=target rise=1 > /dev/null
  if t90 <= 0
    echo "90% crossing not found"
    quit 1
  end
  let startup = (t90 - 0.1n) * 1e9
end

let amp = settled * 1e3
echo "startup_ns = $&startup"
echo "amp_mv = $&amp"

* frequency over the last 10 ns, once the envelope has settled
let drift_pct = drift * 100
echo "envelope moved $&drift_pct % over 10 ns"
if (settled >= 0.2) & (drift < 0.002)
  let first = -1
  let last = -1
  meas tran first when diff=0 rise=1 td=60n > /dev/null
  meas tran last when diff=0 rise=14 td=60n > /dev/null
  if (first > 0) & (last > first)
    let freq = 13 / (last - first) / 1e9
    echo "freq_ghz = $&freq"
  end
else
  echo "no frequency: the envelope has not settled"
end
.endc
.end
