* coil: lumped 1 nH centre-tapped coil, Q = 12 at 1.8 GHz

.subckt coil TP TN CT
lp TP p1 0.5n           $ half of 1 nH
rp p1 CT 0.4712         $ 2 pi 1.8 GHz x 0.5 nH / 12
ln CT n1 0.5n
rn n1 TN 0.4712
.ends coil
