* the array as the hold benches hold it: rows of 16 bitcells in a checkerboard, bitlines at the
* supply of their half, wordlines from the ports. Columns 0 to 7 hang on the middle node of the
* wordline and 8 to 15 on its far end, as in the macro. Nodesets, not .ic, so that the operating
* point settles VGND; the benches check every cell's state at the first point of their transient.
.subckt row_even wlm wlf vdd vgnd vss
X0 vdd vdd wlm vdd vgnd vss bitcell
X1 vdd vdd wlm vdd vgnd vss bitcell
X2 vdd vdd wlm vdd vgnd vss bitcell
X3 vdd vdd wlm vdd vgnd vss bitcell
X4 vdd vdd wlm vdd vgnd vss bitcell
X5 vdd vdd wlm vdd vgnd vss bitcell
X6 vdd vdd wlm vdd vgnd vss bitcell
X7 vdd vdd wlm vdd vgnd vss bitcell
X8 vdd vdd wlf vdd vgnd vss bitcell
X9 vdd vdd wlf vdd vgnd vss bitcell
X10 vdd vdd wlf vdd vgnd vss bitcell
X11 vdd vdd wlf vdd vgnd vss bitcell
X12 vdd vdd wlf vdd vgnd vss bitcell
X13 vdd vdd wlf vdd vgnd vss bitcell
X14 vdd vdd wlf vdd vgnd vss bitcell
X15 vdd vdd wlf vdd vgnd vss bitcell
.nodeset v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.nodeset v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)=0 v(x9.qb)={vdd}
.nodeset v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)=0 v(x11.qb)={vdd}
.nodeset v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)=0 v(x13.qb)={vdd}
.nodeset v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)=0 v(x15.qb)={vdd}
.ends

.subckt row_odd wlm wlf vdd vgnd vss
X0 vdd vdd wlm vdd vgnd vss bitcell
X1 vdd vdd wlm vdd vgnd vss bitcell
X2 vdd vdd wlm vdd vgnd vss bitcell
X3 vdd vdd wlm vdd vgnd vss bitcell
X4 vdd vdd wlm vdd vgnd vss bitcell
X5 vdd vdd wlm vdd vgnd vss bitcell
X6 vdd vdd wlm vdd vgnd vss bitcell
X7 vdd vdd wlm vdd vgnd vss bitcell
X8 vdd vdd wlf vdd vgnd vss bitcell
X9 vdd vdd wlf vdd vgnd vss bitcell
X10 vdd vdd wlf vdd vgnd vss bitcell
X11 vdd vdd wlf vdd vgnd vss bitcell
X12 vdd vdd wlf vdd vgnd vss bitcell
X13 vdd vdd wlf vdd vgnd vss bitcell
X14 vdd vdd wlf vdd vgnd vss bitcell
X15 vdd vdd wlf vdd vgnd vss bitcell
.nodeset v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0
.nodeset v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)={vdd} v(x3.qb)=0
.nodeset v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)={vdd} v(x5.qb)=0
.nodeset v(x6.q)=0 v(x6.qb)={vdd} v(x7.q)={vdd} v(x7.qb)=0
.nodeset v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)={vdd} v(x9.qb)=0
.nodeset v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)={vdd} v(x11.qb)=0
.nodeset v(x12.q)=0 v(x12.qb)={vdd} v(x13.q)={vdd} v(x13.qb)=0
.nodeset v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)={vdd} v(x15.qb)=0
.ends

* half array, eight rows on one ground
.subckt half wlm0 wlf0 wlm1 wlf1 wlm2 wlf2 wlm3 wlf3 wlm4 wlf4 wlm5 wlf5 wlm6 wlf6 wlm7 wlf7 vdd vgnd vss
XR0 wlm0 wlf0 vdd vgnd vss row_even
XR1 wlm1 wlf1 vdd vgnd vss row_odd
XR2 wlm2 wlf2 vdd vgnd vss row_even
XR3 wlm3 wlf3 vdd vgnd vss row_odd
XR4 wlm4 wlf4 vdd vgnd vss row_even
XR5 wlm5 wlf5 vdd vgnd vss row_odd
XR6 wlm6 wlf6 vdd vgnd vss row_even
XR7 wlm7 wlf7 vdd vgnd vss row_odd
.ends
