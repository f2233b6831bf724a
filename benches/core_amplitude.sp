core_amplitude: settled tank amplitude of the core alone with the coil and buffer at COARSE 8
.include design/cml_buf.spice

vsup vdd 0 {vdd}

* tail bias: two tail fingers as a diode, filtered as in the bias cell
ibt vbt_d 0 50u
xmbt vbt_d vbt_d vdd vdd sg13_lv_pmos w=40u l=1u ng=2
rbt vbt_d vbt 200k
cbt vbt vdd 97p

* buffer bias: one buffer tail finger as a diode, and the gate level from a source
ibb vdd vbb_d 20u
xmbb vbb_d vbb_d 0 0 sg13_lv_nmos w=2u l=0.5u
rbb vbb_d vbb 100k
cbb vbb 0 16p
vbg vbg_s 0 0.9
rbg vbg_s vbg 10k

* varactor gate level, bank off-state level and control node
vbv vbv_s 0 0.93
rbv vbv_s vbv 10k
vref vref_s 0 0.5
rref vref_s vref 10k
vctrl vctrl_s 0 0.2
rctrl vctrl_s vctrl 100

* COARSE 8
vcoarse coarse 0 {vdd}
rc0 0 c0 1k
rc1 0 c1 1k
rc2 0 c2 1k
rc3 coarse c3 1k

xcore vdd 0 vbt vbv vctrl vref c0 c1 c2 c3 tp tn ct dco_core
xcoil tp tn ct coil
xbuffer vdd 0 vbb vbg tp tn outp outn cml_buf
cloadp outp 0 50f
cloadn outn 0 50f

* kick: 100 uA for 0.1 ns into about 10 pF differential is 1 mV
vkick kickp kickn pulse(0 10 0.1n 20p 20p 80p 1)
rkickp tp kickp 50k
rkickn kickn tn 50k

* Varactor gates preset above VBV, so that their mean in the measured window sits on VBV as it
* does in silicon once their 200k has settled. The control section corrects the preset once.
.param gate_ic=1.03
.ic v(xcore.gp)={gate_ic} v(xcore.gn)={gate_ic} v(vbv)=0.93

.option method=trap

* The varactor gates are not preset: the amplitude hardly moves with their offset from VBV, and
* this bench reports no frequency.

.control
save v(tp) v(tn) v(ct) i(vsup)
op
let ct_op = v(ct)
if (ct_op < 0.4) | (ct_op > 1.1)
  echo "operating point failed: CT at $&ct_op V"
  quit 1
end

* gates' mean over whole cycles of the last 10 ns, then the same run with the preset corrected
setplot const
let passes = 0
let gate_error = 1
let preset = 1.03
while const.passes < 3
  setplot const
  alterparam gate_ic = $&preset
  reset
  tran 10p 80n 0 10p
  let diff = v(tp) - v(tn)
  let first = -1
  let last = -1
  meas tran first when diff=0 rise=1 td=70n > /dev/null
  meas tran last when diff=0 rise=15 td=70n > /dev/null
  if (first <= 0) | (last <= first)
    echo "no whole cycles in the last 10 ns"
    quit 1
  end
  let gate_p = 0
  let gate_n = 0
  let reference = 0
  meas tran gate_p avg v(xcore.gp) from=$&first to=$&last > /dev/null
  meas tran gate_n avg v(xcore.gn) from=$&first to=$&last > /dev/null
  meas tran reference avg v(vbv) from=$&first to=$&last > /dev/null
  let const.gate_error = (gate_p + gate_n) / 2 - reference
  let const.passes = const.passes + 1
  let const.preset = const.preset - const.gate_error
  let gate_error_mv = const.gate_error * 1e3
  echo "gates' mean $&gate_error_mv mV from VBV"
  if abs(const.gate_error) < 0.5m
    break
  end
end
if abs(const.gate_error) > 3m
  echo "the gates' mean missed VBV by more than 3 mV"
  quit 1
end
let gate_error_mv = const.gate_error * 1e3
echo "gate_error_mv = $&gate_error_mv"

* envelope over the last two 10 ns windows, both polarities
let earlier_top = -1
let earlier_bottom = 1
let settled_top = -1
let settled_bottom = 1
meas tran earlier_top max diff from=60n to=70n > /dev/null
meas tran earlier_bottom min diff from=60n to=70n > /dev/null
meas tran settled_top max diff from=70n to=80n > /dev/null
meas tran settled_bottom min diff from=70n to=80n > /dev/null
if (earlier_top <= 0) | (earlier_bottom >= 0) | (settled_top <= 0) | (settled_bottom >= 0)
  echo "envelope measure failed"
  quit 1
end
let earlier = (earlier_top - earlier_bottom) / 2
let settled = (settled_top - settled_bottom) / 2
let drift_pct = abs(settled - earlier) / settled * 100
echo "envelope moved $&drift_pct % over 10 ns"
if drift_pct > 0.2
  echo "no amplitude: the envelope has not settled"
  quit 1
end

let amp = settled * 1e3
echo "amp_mv = $&amp"

* supply current over the last 10 ns
let supply = 1
meas tran supply avg i(vsup) from=70n to=80n > /dev/null
if supply < 0
  let idd = -supply * 1e3
  echo "idd_ma = $&idd"
end
.endc
.end
