read static noise margin of a gated cell, VGND lifted by its own row
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* supplies, wordline on, bitlines precharged
VDD vdd 0 {vdd}
VSS vss 0 0
VWL wl 0 {vdd}
VAWAKE awake 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}

* reading row on one VGND net
X1 bl blb wl vdd vgnd vss bitcell
X2 bl blb wl vdd vgnd vss bitcell
X3 bl blb wl vdd vgnd vss bitcell
X4 bl blb wl vdd vgnd vss bitcell
X5 bl blb wl vdd vgnd vss bitcell
X6 bl blb wl vdd vgnd vss bitcell
X7 bl blb wl vdd vgnd vss bitcell
X8 bl blb wl vdd vgnd vss bitcell
X9 bl blb wl vdd vgnd vss bitcell
X10 bl blb wl vdd vgnd vss bitcell
X11 bl blb wl vdd vgnd vss bitcell
X12 bl blb wl vdd vgnd vss bitcell
X13 bl blb wl vdd vgnd vss bitcell
X14 bl blb wl vdd vgnd vss bitcell
X15 bl blb wl vdd vgnd vss bitcell
XCELL bl blb wl vdd vgnd vss bitcell

* footer shares
XF1 vgnd awake vss footer_share
XF2 vgnd awake vss footer_share
XF3 vgnd awake vss footer_share
XF4 vgnd awake vss footer_share
XF5 vgnd awake vss footer_share
XF6 vgnd awake vss footer_share
XF7 vgnd awake vss footer_share
XF8 vgnd awake vss footer_share
XF9 vgnd awake vss footer_share
XF10 vgnd awake vss footer_share
XF11 vgnd awake vss footer_share
XF12 vgnd awake vss footer_share
XF13 vgnd awake vss footer_share
XF14 vgnd awake vss footer_share
XF15 vgnd awake vss footer_share
XF16 vgnd awake vss footer_share

* forcing of the measured cell
* the control block closes one resistor per sweep, so both halves of the
* butterfly come from the same six devices and the same mismatch draw
* the sweeps are 1 us transient ramps, because a dc sweep in the hspice mode of sign-off takes
* about 14 iterations a point; the ramp's coupling current is some nA against the read current
VQ force_q 0 PWL(0 0 1u {vdd})
RQ force_q xcell.q 1e12
VQB force_qb 0 PWL(0 0 1u {vdd})
RQB force_qb xcell.qb 1e12

* cell states, one read current each
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)={vdd} v(x2.qb)=0
.nodeset v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)={vdd} v(x4.qb)=0
.nodeset v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)={vdd} v(x6.qb)=0
.nodeset v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)={vdd} v(x8.qb)=0
.nodeset v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)={vdd} v(x10.qb)=0
.nodeset v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)={vdd} v(x12.qb)=0
.nodeset v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)={vdd} v(x14.qb)=0
.nodeset v(x15.q)=0 v(x15.qb)={vdd}
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set wr_vecnames
option numdgt=7

* access lift
op
let vgnd_read_mv = 1000 * v(vgnd)
echo "vgnd_read_mv = $&vgnd_read_mv"
let half = v(vdd) / 2
let wrong = 0
foreach node x1.q x3.q x5.q x7.q x9.q x11.q x13.q x15.q xcell.q x2.qb x4.qb x6.qb x8.qb x10.qb x12.qb x14.qb
  let wrong = wrong + (v($node) gt half)
end
echo "read_row_flipped = $&wrong"

* right inverter, Q forced
alter RQ 1e-3
tran 2n 1u 0 2n
let forced = v(force_q)
setscale forced
wrdata read_right.txt v(xcell.qb)

* left inverter, QB forced
alter RQ 1e12
alter RQB 1e-3
tran 2n 1u 0 2n
let forced = v(force_qb)
setscale forced
wrdata read_left.txt v(xcell.q)
.endc
.end
