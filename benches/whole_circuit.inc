* whole DCO with its logic, coil and loads, for the whole and typ testbenches

* supply and bench current
vsup vdd 0 {vdd}
iref 0 iref 10u

* coarse code, static pins through 1k
vcoarse0 c0_src 0 {vdd*(floor(coarse/1) - 2*floor(coarse/2))}
vcoarse1 c1_src 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
vcoarse2 c2_src 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
vcoarse3 c3_src 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
rcoarse0 c0_src c0 1k
rcoarse1 c1_src c1 1k
rcoarse2 c2_src c2 1k
rcoarse3 c3_src c3 1k

xlogic t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 logic_harness word={word} dwa={dwa}
xdco vdd 0 iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 c0 c1 c2 c3 outp outn gainslope_dco
cloadp outp 0 50f
cloadn outn 0 50f

* A 1 mV differential kick, 7.8 fC into the tank's 7.8 pF, from a Norton source of 100k.
ikick xdco.tp xdco.tn pwl(0 0 0.1n 0 0.2n 78u 0.3n 0)
rkick xdco.tp xdco.tn 100k

* Trapezoidal steps of 10 ps hold the tank's phase as gear does at 5 ps, in 70% of the time.
* KLU runs it faster than SPARSE; whole.py reruns a word with SPARSE if its operating point fails.
.options method=trap klu

.control
save v(xdco.tp) v(xdco.tn) v(outp) v(outn) v(xdco.vctrl) i(vsup) v(xdco.xcore.gp) v(xdco.xcore.gn) v(xdco.vbv)
tran 10p $STOP 0 10p
let tank = v(xdco.tp) - v(xdco.tn)
let out = v(outp) - v(outn)
let isup = -i(vsup)
wrdata whole.txt tank out v(xdco.vctrl) isup v(xdco.xcore.gp) v(xdco.xcore.gn) v(xdco.vbv)
.endc
