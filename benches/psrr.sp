Supply rejection from VDD to vctrl at level 32, with the whole DCO as the load
.include design/dac_array.spice
.include design/gainslope_dco.spice

* supply with the AC source, and reference
vdd vdd 0 dc {vdd} ac 1
iref 0 iref 10u

* DUT: bias, DAC, load and filter, with the core, coil and buffer on their lines
xtop vdd 0 iref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ c0 c1 c2 c3 outp outn gainslope_dco
coutp outp 0 50f
coutn outn 0 50f

* coarse setting 8
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
vc3 c3s 0 {vdd}
rc3 c3s c3 1k

* level 32, each line through 1k
vt0 ts0 0 {vdd}
rt0 ts0 t0 1k
vt1 ts1 0 {vdd}
rt1 ts1 t1 1k
vt2 ts2 0 {vdd}
rt2 ts2 t2 1k
vt3 ts3 0 {vdd}
rt3 ts3 t3 1k
vt4 ts4 0 {vdd}
rt4 ts4 t4 1k
vt5 ts5 0 {vdd}
rt5 ts5 t5 1k
vt6 ts6 0 {vdd}
rt6 ts6 t6 1k
vt7 ts7 0 {vdd}
rt7 ts7 t7 1k
vt8 ts8 0 {vdd}
rt8 ts8 t8 1k
vt9 ts9 0 {vdd}
rt9 ts9 t9 1k
vt10 ts10 0 {vdd}
rt10 ts10 t10 1k
vt11 ts11 0 {vdd}
rt11 ts11 t11 1k
vt12 ts12 0 {vdd}
rt12 ts12 t12 1k
vt13 ts13 0 {vdd}
rt13 ts13 t13 1k
vt14 ts14 0 {vdd}
rt14 ts14 t14 1k
vt15 ts15 0 {vdd}
rt15 ts15 t15 1k
vt16 ts16 0 {vdd}
rt16 ts16 t16 1k
vt17 ts17 0 {vdd}
rt17 ts17 t17 1k
vt18 ts18 0 {vdd}
rt18 ts18 t18 1k
vt19 ts19 0 {vdd}
rt19 ts19 t19 1k
vt20 ts20 0 {vdd}
rt20 ts20 t20 1k
vt21 ts21 0 {vdd}
rt21 ts21 t21 1k
vt22 ts22 0 {vdd}
rt22 ts22 t22 1k
vt23 ts23 0 {vdd}
rt23 ts23 t23 1k
vt24 ts24 0 {vdd}
rt24 ts24 t24 1k
vt25 ts25 0 {vdd}
rt25 ts25 t25 1k
vt26 ts26 0 {vdd}
rt26 ts26 t26 1k
vt27 ts27 0 {vdd}
rt27 ts27 t27 1k
vt28 ts28 0 {vdd}
rt28 ts28 t28 1k
vt29 ts29 0 {vdd}
rt29 ts29 t29 1k
vt30 ts30 0 {vdd}
rt30 ts30 t30 1k
vt31 ts31 0 {vdd}
rt31 ts31 t31 1k
vt32 ts32 0 0
rt32 ts32 t32 1k
vt33 ts33 0 0
rt33 ts33 t33 1k
vt34 ts34 0 0
rt34 ts34 t34 1k
vt35 ts35 0 0
rt35 ts35 t35 1k
vt36 ts36 0 0
rt36 ts36 t36 1k
vt37 ts37 0 0
rt37 ts37 t37 1k
vt38 ts38 0 0
rt38 ts38 t38 1k
vt39 ts39 0 0
rt39 ts39 t39 1k
vt40 ts40 0 0
rt40 ts40 t40 1k
vt41 ts41 0 0
rt41 ts41 t41 1k
vt42 ts42 0 0
rt42 ts42 t42 1k
vt43 ts43 0 0
rt43 ts43 t43 1k
vt44 ts44 0 0
rt44 ts44 t44 1k
vt45 ts45 0 0
rt45 ts45 t45 1k
vt46 ts46 0 0
rt46 ts46 t46 1k
vt47 ts47 0 0
rt47 ts47 t47 1k
vt48 ts48 0 0
rt48 ts48 t48 1k
vt49 ts49 0 0
rt49 ts49 t49 1k
vt50 ts50 0 0
rt50 ts50 t50 1k
vt51 ts51 0 0
rt51 ts51 t51 1k
vt52 ts52 0 0
rt52 ts52 t52 1k
vt53 ts53 0 0
rt53 ts53 t53 1k
vt54 ts54 0 0
rt54 ts54 t54 1k
vt55 ts55 0 0
rt55 ts55 t55 1k
vt56 ts56 0 0
rt56 ts56 t56 1k
vt57 ts57 0 0
rt57 ts57 t57 1k
vt58 ts58 0 0
rt58 ts58 t58 1k
vt59 ts59 0 0
rt59 ts59 t59 1k
vt60 ts60 0 0
rt60 ts60 t60 1k
vt61 ts61 0 0
rt61 ts61 t61 1k
vt62 ts62 0 0
rt62 ts62 t62 1k
vt63 ts63 0 0
rt63 ts63 t63 1k

.control
save v(xtop.vctrl) v(xtop.vbv)
op
let vctrl_op = v(xtop.vctrl)
echo "psrr: vctrl at level 32 is $&vctrl_op V"
* a failed operating point would fall back to a transient one, so a level far off voids the run
if (vctrl_op < 0.05) | (vctrl_op > 0.6)
  echo "psrr: the operating point failed"
  quit 1
end

ac dec 10 1 10meg
let rejection = -db(v(xtop.vctrl))
let rejection_vbv = -db(v(xtop.vbv))
let npoints = length(rejection)
if npoints = 71
  let dc = rejection[0]
  let at1meg = rejection[60]
  let at10meg = rejection[70]
  echo "rejection_db = $&at1meg"
  echo "rejection_dc_db = $&dc"
  echo "rejection_10meg_db = $&at10meg"
  let vbv_dc = rejection_vbv[0]
  let vbv_1meg = rejection_vbv[60]
  echo "rejection_vbv_dc_db = $&vbv_dc"
  echo "rejection_vbv_db = $&vbv_1meg"
  wrdata psrr_sweep.txt rejection rejection_vbv
else
  echo "psrr: the AC sweep stopped early"
end
.endc
.end
