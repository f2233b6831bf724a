whole DCO from the operating point at words 24.5 and 40.5, COARSE 8
.param word=100352 coarse=8
.include benches/whole_circuit.inc
.control
save v(xdco.tp) v(xdco.tn) v(outp) v(outn) v(xdco.vctrl) i(vsup)
tran 10p 240n 0 10p
let tank = v(xdco.tp) - v(xdco.tn)
let out = v(outp) - v(outn)
let isup = -i(vsup)
wrdata word_a.txt tank out v(xdco.vctrl) isup
alterparam word=165888
reset
tran 10p 240n 0 10p
let tank = v(xdco.tp) - v(xdco.tn)
let out = v(outp) - v(outn)
let isup = -i(vsup)
wrdata word_b.txt tank out v(xdco.vctrl) isup
.endc
.end
