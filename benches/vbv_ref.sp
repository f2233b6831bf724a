vbv_ref: start-up from a supply ramp, loop steps, supply rejection, filter and noise

* supply, ramped from 0 in 10 us for the transient
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

xref vdd 0 vbv vbv_ref

* load: dco_core's two varactor gates behind their 200k bias resistors
* Each gate carries the varactor and its 28 pF coupling capacitor to the tank, whose common
* mode is a low-impedance node held here by vtank.
xrgp vbv gatep 0 rppd w=0.5u l=380u
xrgn vbv gaten 0 rppd w=0.5u l=380u
xvarp vctrl gatep vctrl vctrl sg13_lv_pmos w=1630u l=0.5u ng=815
xvarn vctrl gaten vctrl vctrl sg13_lv_pmos w=1630u l=0.5u ng=815
xccp tank gatep cap_cmim w=68u l=68u m=4
xccn tank gaten cap_cmim w=68u l=68u m=4
vctrl vctrl 0 0.2
vtank tank 0 0.8

* small steps into the two loops, after the start-up has settled
ifb 0 xref.fb pwl(0 0 200u 0 200.05u 20n)
ib 0 xref.b pwl(0 0 240u 0 240.05u 20n)

* AC probe of the filter, zero at DC
iac 0 xref.reg dc 0 ac 1

* noise check of a lone rppd the size of the filter resistor against an ideal resistor
irn 0 rn dc 1u ac 1
xrn rn 0 0 rppd w=0.5u l=1060u
irr 0 rr dc 1u ac 1
rideal rr 0 500k

.control
* operating point
op
let vbv_op = v(vbv)
let idd = -i(vsup) * 1e6
let rn_ohm = v(rn) / 1u
if (vbv_op < 0.5) | (vbv_op > 1.1)
  echo "operating point failed: VBV at $&vbv_op V"
  quit 1
end
let vbv_mv = vbv_op * 1e3
echo "vbv_mv = $&vbv_mv"
echo "idd_ua = $&idd"
set vbv_final = "$&vbv_op"
set rn_value = "$&rn_ohm"
let vnom = v(vdd)
let vlow = vnom - 0.01
let vhigh = vnom + 0.01
set vnom_s = "$&vnom"
set vlow_s = "$&vlow"
set vhigh_s = "$&vhigh"

* DC rejection, VDD 10 mV either side
alter vsup dc = $vlow_s
op
let vbv_low = v(vbv)
set vbv_low_s = "$&vbv_low"
alter vsup dc = $vhigh_s
op
let rejection = 100 * (v(vbv) - $vbv_low_s) / 0.02
echo "dvbv_dvdd_pct = $&rejection"
alter vsup dc = $vnom_s

* filter corner: VBV over the regulator output
ac dec 20 100 1meg
let ratio = db(v(vbv) / v(xref.reg))
let corner = -1
meas ac corner when ratio=-3 fall=1 > /dev/null
if corner <= 0
  echo "filter corner not found"
  quit 1
end
let filter_khz = corner / 1e3
echo "filter_khz = $&filter_khz"

* noise on VBV at 1 MHz
noise v(vbv) iac lin 1 1meg 1meg
let vbv_noise = onoise_spectrum * 1e9
echo "vbv_noise_nv = $&vbv_noise"

* rppd against an ideal resistor of the same value at 10 kHz, above the flicker corner
alter rideal = $rn_value
noise v(rn) irn lin 1 10k 10k
let rppd_noise = onoise_spectrum
set rppd_noise_s = "$&rppd_noise"
noise v(rr) irr lin 1 10k 10k
let rppd_noise_ratio = $rppd_noise_s / onoise_spectrum
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* start-up and loop steps
save v(vbv) v(xref.reg) v(xref.pgate) v(xref.switch_gate) v(vdd)
tran 50n 300u 0 50n
let band = 0.01 * $vbv_final
let error = abs(v(vbv) - $vbv_final) - band
let t_in = -1
meas tran t_in when error=0 fall=last from=10u to=195u > /dev/null
let error_end = -1
meas tran error_end find error at=195u > /dev/null
let startup = 1000
if (t_in > 0) & (error_end < 0)
  let startup = (t_in - 10u) * 1e6
end
echo "startup_us = $&startup"

* the switch across the filter resistor opens once
let half = 0.5 * v(vdd)
let sw_rel = v(xref.switch_gate) - half
let t_open = -1
meas tran t_open when sw_rel=0 rise=last from=10u to=195u > /dev/null
if t_open > 0
  let open_us = (t_open - 10u) * 1e6
  echo "fast_charge_us = $&open_us"
else
  echo "the fast-charge switch never opened"
  quit 1
end

* regulator loop: 20 nA into fb at 200 us, watched on the regulator output
let y0 = -1
let y1 = -1
let ymax = -1
let ymin = -1
meas tran y0 avg v(xref.reg) from=190u to=200u > /dev/null
meas tran y1 avg v(xref.reg) from=235u to=240u > /dev/null
meas tran ymax max v(xref.reg) from=200u to=240u > /dev/null
meas tran ymin min v(xref.reg) from=200u to=240u > /dev/null
if (y0 <= 0) | (y1 <= 0) | (ymax <= 0) | (ymin <= 0)
  echo "regulator step measure failed"
  quit 1
end
let reg_step = y1 - y0
if abs(reg_step) < 1m
  echo "regulator step too small: $&reg_step V"
  quit 1
end
if reg_step < 0
  let reg_over = 100 * (y1 - ymin) / (y0 - y1)
else
  let reg_over = 100 * (ymax - y1) / (y1 - y0)
end
let reg_step_mv = reg_step * 1e3
echo "overshoot_pct = $&reg_over"
echo "reg_step_mv = $&reg_step_mv"

* core loop: 20 nA into b at 240 us, watched on the mirror gate
let g0 = -1
let g1 = -1
let gmax = -1
let gmin = -1
meas tran g0 avg v(xref.pgate) from=230u to=240u > /dev/null
meas tran g1 avg v(xref.pgate) from=290u to=300u > /dev/null
meas tran gmax max v(xref.pgate) from=240u to=300u > /dev/null
meas tran gmin min v(xref.pgate) from=240u to=300u > /dev/null
if (g0 <= 0) | (g1 <= 0) | (gmax <= 0) | (gmin <= 0)
  echo "core step measure failed"
  quit 1
end
let core_step = g1 - g0
if abs(core_step) < 0.2m
  echo "core step too small: $&core_step V"
  quit 1
end
if core_step < 0
  let core_over = 100 * (g1 - gmin) / (g0 - g1)
else
  let core_over = 100 * (gmax - g1) / (g1 - g0)
end
let core_step_mv = core_step * 1e3
echo "core_overshoot_pct = $&core_over"
echo "core_step_mv = $&core_step_mv"
.endc
.end
