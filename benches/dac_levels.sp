DAC levels: operating points of bias, DAC, load and filter at levels 0 to 64
.include design/dac_array.spice

* supply and reference
vdd vdd 0 {vdd}
iref 0 iref 10u

* DUT
xbias vdd 0 iref vbp vbpc vbf vbt vbb vbg vref dco_bias
xdac vdd 0 vbp vbpc
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ dacout dump dac_array
xload vdd 0 vbp vbpc dacout dump dac_load
xfilter vdd 0 vbf dacout vctrl biquad

* The filter drives no load here. In DC the varactors on vctrl draw only gate leakage, which
* the filter's loop absorbs without moving vctrl, and their leakage model makes smooth sweeps
* of this bench fall back to gmin stepping.

* thermometer code from the level, each line through 1k
* The sweep source vlevel sets the level. Line i ramps up as the level goes from i to i + 1, and
* the sweep takes eight points a level.
vlevel level 0 0
bt0 ts0 0 v = {vdd} * min(max(v(level) - 0, 0), 1)
rt0 ts0 t0 1k
bt1 ts1 0 v = {vdd} * min(max(v(level) - 1, 0), 1)
rt1 ts1 t1 1k
bt2 ts2 0 v = {vdd} * min(max(v(level) - 2, 0), 1)
rt2 ts2 t2 1k
bt3 ts3 0 v = {vdd} * min(max(v(level) - 3, 0), 1)
rt3 ts3 t3 1k
bt4 ts4 0 v = {vdd} * min(max(v(level) - 4, 0), 1)
rt4 ts4 t4 1k
bt5 ts5 0 v = {vdd} * min(max(v(level) - 5, 0), 1)
rt5 ts5 t5 1k
bt6 ts6 0 v = {vdd} * min(max(v(level) - 6, 0), 1)
rt6 ts6 t6 1k
bt7 ts7 0 v = {vdd} * min(max(v(level) - 7, 0), 1)
rt7 ts7 t7 1k
bt8 ts8 0 v = {vdd} * min(max(v(level) - 8, 0), 1)
rt8 ts8 t8 1k
bt9 ts9 0 v = {vdd} * min(max(v(level) - 9, 0), 1)
rt9 ts9 t9 1k
bt10 ts10 0 v = {vdd} * min(max(v(level) - 10, 0), 1)
rt10 ts10 t10 1k
bt11 ts11 0 v = {vdd} * min(max(v(level) - 11, 0), 1)
rt11 ts11 t11 1k
bt12 ts12 0 v = {vdd} * min(max(v(level) - 12, 0), 1)
rt12 ts12 t12 1k
bt13 ts13 0 v = {vdd} * min(max(v(level) - 13, 0), 1)
rt13 ts13 t13 1k
bt14 ts14 0 v = {vdd} * min(max(v(level) - 14, 0), 1)
rt14 ts14 t14 1k
bt15 ts15 0 v = {vdd} * min(max(v(level) - 15, 0), 1)
rt15 ts15 t15 1k
bt16 ts16 0 v = {vdd} * min(max(v(level) - 16, 0), 1)
rt16 ts16 t16 1k
bt17 ts17 0 v = {vdd} * min(max(v(level) - 17, 0), 1)
rt17 ts17 t17 1k
bt18 ts18 0 v = {vdd} * min(max(v(level) - 18, 0), 1)
rt18 ts18 t18 1k
bt19 ts19 0 v = {vdd} * min(max(v(level) - 19, 0), 1)
rt19 ts19 t19 1k
bt20 ts20 0 v = {vdd} * min(max(v(level) - 20, 0), 1)
rt20 ts20 t20 1k
bt21 ts21 0 v = {vdd} * min(max(v(level) - 21, 0), 1)
rt21 ts21 t21 1k
bt22 ts22 0 v = {vdd} * min(max(v(level) - 22, 0), 1)
rt22 ts22 t22 1k
bt23 ts23 0 v = {vdd} * min(max(v(level) - 23, 0), 1)
rt23 ts23 t23 1k
bt24 ts24 0 v = {vdd} * min(max(v(level) - 24, 0), 1)
rt24 ts24 t24 1k
bt25 ts25 0 v = {vdd} * min(max(v(level) - 25, 0), 1)
rt25 ts25 t25 1k
bt26 ts26 0 v = {vdd} * min(max(v(level) - 26, 0), 1)
rt26 ts26 t26 1k
bt27 ts27 0 v = {vdd} * min(max(v(level) - 27, 0), 1)
rt27 ts27 t27 1k
bt28 ts28 0 v = {vdd} * min(max(v(level) - 28, 0), 1)
rt28 ts28 t28 1k
bt29 ts29 0 v = {vdd} * min(max(v(level) - 29, 0), 1)
rt29 ts29 t29 1k
bt30 ts30 0 v = {vdd} * min(max(v(level) - 30, 0), 1)
rt30 ts30 t30 1k
bt31 ts31 0 v = {vdd} * min(max(v(level) - 31, 0), 1)
rt31 ts31 t31 1k
bt32 ts32 0 v = {vdd} * min(max(v(level) - 32, 0), 1)
rt32 ts32 t32 1k
bt33 ts33 0 v = {vdd} * min(max(v(level) - 33, 0), 1)
rt33 ts33 t33 1k
bt34 ts34 0 v = {vdd} * min(max(v(level) - 34, 0), 1)
rt34 ts34 t34 1k
bt35 ts35 0 v = {vdd} * min(max(v(level) - 35, 0), 1)
rt35 ts35 t35 1k
bt36 ts36 0 v = {vdd} * min(max(v(level) - 36, 0), 1)
rt36 ts36 t36 1k
bt37 ts37 0 v = {vdd} * min(max(v(level) - 37, 0), 1)
rt37 ts37 t37 1k
bt38 ts38 0 v = {vdd} * min(max(v(level) - 38, 0), 1)
rt38 ts38 t38 1k
bt39 ts39 0 v = {vdd} * min(max(v(level) - 39, 0), 1)
rt39 ts39 t39 1k
bt40 ts40 0 v = {vdd} * min(max(v(level) - 40, 0), 1)
rt40 ts40 t40 1k
bt41 ts41 0 v = {vdd} * min(max(v(level) - 41, 0), 1)
rt41 ts41 t41 1k
bt42 ts42 0 v = {vdd} * min(max(v(level) - 42, 0), 1)
rt42 ts42 t42 1k
bt43 ts43 0 v = {vdd} * min(max(v(level) - 43, 0), 1)
rt43 ts43 t43 1k
bt44 ts44 0 v = {vdd} * min(max(v(level) - 44, 0), 1)
rt44 ts44 t44 1k
bt45 ts45 0 v = {vdd} * min(max(v(level) - 45, 0), 1)
rt45 ts45 t45 1k
bt46 ts46 0 v = {vdd} * min(max(v(level) - 46, 0), 1)
rt46 ts46 t46 1k
bt47 ts47 0 v = {vdd} * min(max(v(level) - 47, 0), 1)
rt47 ts47 t47 1k
bt48 ts48 0 v = {vdd} * min(max(v(level) - 48, 0), 1)
rt48 ts48 t48 1k
bt49 ts49 0 v = {vdd} * min(max(v(level) - 49, 0), 1)
rt49 ts49 t49 1k
bt50 ts50 0 v = {vdd} * min(max(v(level) - 50, 0), 1)
rt50 ts50 t50 1k
bt51 ts51 0 v = {vdd} * min(max(v(level) - 51, 0), 1)
rt51 ts51 t51 1k
bt52 ts52 0 v = {vdd} * min(max(v(level) - 52, 0), 1)
rt52 ts52 t52 1k
bt53 ts53 0 v = {vdd} * min(max(v(level) - 53, 0), 1)
rt53 ts53 t53 1k
bt54 ts54 0 v = {vdd} * min(max(v(level) - 54, 0), 1)
rt54 ts54 t54 1k
bt55 ts55 0 v = {vdd} * min(max(v(level) - 55, 0), 1)
rt55 ts55 t55 1k
bt56 ts56 0 v = {vdd} * min(max(v(level) - 56, 0), 1)
rt56 ts56 t56 1k
bt57 ts57 0 v = {vdd} * min(max(v(level) - 57, 0), 1)
rt57 ts57 t57 1k
bt58 ts58 0 v = {vdd} * min(max(v(level) - 58, 0), 1)
rt58 ts58 t58 1k
bt59 ts59 0 v = {vdd} * min(max(v(level) - 59, 0), 1)
rt59 ts59 t59 1k
bt60 ts60 0 v = {vdd} * min(max(v(level) - 60, 0), 1)
rt60 ts60 t60 1k
bt61 ts61 0 v = {vdd} * min(max(v(level) - 61, 0), 1)
rt61 ts61 t61 1k
bt62 ts62 0 v = {vdd} * min(max(v(level) - 62, 0), 1)
rt62 ts62 t62 1k
bt63 ts63 0 v = {vdd} * min(max(v(level) - 63, 0), 1)
rt63 ts63 t63 1k

* holds on dacout and dump, and the injection into dacout, for the two sweeps below
vpinout pinout 0 0.3
rpinout pinout dacout 1m
vpindump pindump 0 0.2
rpindump pindump dump 1m
iinject 0 dacout 0

* The operating points come from two DC sweeps, because a sweep of the level alone falls
* into gmin or source stepping at most flips of a unit's driver (up to 5 min at ss_cold), and
* it converges reliably only while dacout and dump are held. The first sweep steps the level
* with both held and records the current that each level adds to dacout. The second releases
* them, stays at level 0 and injects a swept current into dacout, so it gives dacout and vctrl
* as functions of that current on the real load, pedestal and filter. Level k is then the point
* of the second sweep whose current equals what the units add at level k. Holding dacout at
* 0.3 V instead of its free value moves the unit currents by their output conductance alone,
* which shifts vctrl by less than 0.1 mV at the ends of the range and a step by about 1 uV.
.control
save v(pinout) v(dacout) v(vctrl)
dc vlevel 0 64.05 0.125
set plot_levels = $curplot
let added = (v(dacout) - v(pinout)) / 1m
let added = added - added[0]
let npoints = length(added)
alter rpinout 1e12
alter rpindump 1e12
alter vlevel dc=0
dc iinject 0 350u 0.5u
let ninject = length(v(dacout))
let nlevels = {$plot_levels}.npoints
if nlevels = 513 & ninject = 701
  let level_vctrl = vector(65)
  let level_vdac = vector(65)
  let k = 0
  while k < 65
    let position = {$plot_levels}.added[8*k] / 0.5u
    let j = floor(position)
    let fraction = position - j
    let level_vctrl[k] = v(vctrl)[j] + fraction * (v(vctrl)[j+1] - v(vctrl)[j])
    let level_vdac[k] = v(dacout)[j] + fraction * (v(dacout)[j+1] - v(dacout)[j])
    let k = k + 1
  end
  let step = level_vctrl[1] - level_vctrl[0]
  let k = 1
  while k < 64
    let rise = level_vctrl[k+1] - level_vctrl[k]
    if rise < step
      let step = rise
    end
    let k = k + 1
  end
  let min_step = step * 1000
  let l0 = level_vctrl[0] * 1000
  let l32 = level_vctrl[32] * 1000
  let l64 = level_vctrl[64] * 1000
  let s32 = (level_vctrl[33] - level_vctrl[32]) * 1000
  let o0 = (level_vctrl[0] - level_vdac[0]) * 1000
  let o1 = (level_vctrl[1] - level_vdac[1]) * 1000
  let o62 = (level_vctrl[62] - level_vdac[62]) * 1000
  let o64 = (level_vctrl[64] - level_vdac[64]) * 1000
  echo "min_step_mv = $&min_step"
  echo "vctrl_level0_mv = $&l0"
  echo "vctrl_level32_mv = $&l32"
  echo "vctrl_level64_mv = $&l64"
  echo "step_l32_mv = $&s32"
  echo "offset_l0_mv = $&o0"
  echo "offset_l1_mv = $&o1"
  echo "offset_l62_mv = $&o62"
  echo "offset_l64_mv = $&o64"
else
  echo "dac_levels: a sweep stopped early"
end
.endc
.end
