whole DCO from the operating point at one word
.param word=131072 coarse=8
.include benches/whole_circuit.inc
.control
save v(xdco.tp) v(xdco.tn) v(outp) v(outn) v(xdco.vctrl) i(vsup)
tran 10p 240n 0 10p
let tank = v(xdco.tp) - v(xdco.tn)
let out = v(outp) - v(outn)
let isup = -i(vsup)
wrdata word_a.txt tank out v(xdco.vctrl) isup
.endc
.end
