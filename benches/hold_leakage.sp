hold leakage of the array, footer off against VGND on VSS
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* leakage needs a gmin far below the cell currents, and an abstol to match
.option gmin=1e-17 abstol=1e-17

* rows, checkerboard, wordlines off, bitlines held at VDD
.subckt row_even vdd vgnd vss
X0 vdd vdd vss vdd vgnd vss bitcell
X1 vdd vdd vss vdd vgnd vss bitcell
X2 vdd vdd vss vdd vgnd vss bitcell
X3 vdd vdd vss vdd vgnd vss bitcell
X4 vdd vdd vss vdd vgnd vss bitcell
X5 vdd vdd vss vdd vgnd vss bitcell
X6 vdd vdd vss vdd vgnd vss bitcell
X7 vdd vdd vss vdd vgnd vss bitcell
X8 vdd vdd vss vdd vgnd vss bitcell
X9 vdd vdd vss vdd vgnd vss bitcell
X10 vdd vdd vss vdd vgnd vss bitcell
X11 vdd vdd vss vdd vgnd vss bitcell
X12 vdd vdd vss vdd vgnd vss bitcell
X13 vdd vdd vss vdd vgnd vss bitcell
X14 vdd vdd vss vdd vgnd vss bitcell
X15 vdd vdd vss vdd vgnd vss bitcell
.nodeset v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}
.nodeset v(x8.q)={vdd} v(x8.qb)=0 v(x9.q)=0 v(x9.qb)={vdd}
.nodeset v(x10.q)={vdd} v(x10.qb)=0 v(x11.q)=0 v(x11.qb)={vdd}
.nodeset v(x12.q)={vdd} v(x12.qb)=0 v(x13.q)=0 v(x13.qb)={vdd}
.nodeset v(x14.q)={vdd} v(x14.qb)=0 v(x15.q)=0 v(x15.qb)={vdd}
.ends

.subckt row_odd vdd vgnd vss
X0 vdd vdd vss vdd vgnd vss bitcell
X1 vdd vdd vss vdd vgnd vss bitcell
X2 vdd vdd vss vdd vgnd vss bitcell
X3 vdd vdd vss vdd vgnd vss bitcell
X4 vdd vdd vss vdd vgnd vss bitcell
X5 vdd vdd vss vdd vgnd vss bitcell
X6 vdd vdd vss vdd vgnd vss bitcell
X7 vdd vdd vss vdd vgnd vss bitcell
X8 vdd vdd vss vdd vgnd vss bitcell
X9 vdd vdd vss vdd vgnd vss bitcell
X10 vdd vdd vss vdd vgnd vss bitcell
X11 vdd vdd vss vdd vgnd vss bitcell
X12 vdd vdd vss vdd vgnd vss bitcell
X13 vdd vdd vss vdd vgnd vss bitcell
X14 vdd vdd vss vdd vgnd vss bitcell
X15 vdd vdd vss vdd vgnd vss bitcell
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
.subckt half vdd vgnd vss
XR0 vdd vgnd vss row_even
XR1 vdd vgnd vss row_odd
XR2 vdd vgnd vss row_even
XR3 vdd vgnd vss row_odd
XR4 vdd vgnd vss row_even
XR5 vdd vgnd vss row_odd
XR6 vdd vgnd vss row_even
XR7 vdd vgnd vss row_odd
.ends

* supplies, one per half so that each current is measured alone
VLOW low 0 {vdd}
VGATED gated 0 {vdd}
VBYPASS bypass 0 {vdd}
VSS vss 0 0
VAWAKE awake 0 0

* rows 0 to 7 on VSS
* both arrays count this half, because it sees neither the footer nor VGND
XLOW low vss vss half

* rows 8 to 15 behind the footer, off
XGATED gated vgnd vss half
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

* rows 8 to 15 with VGND on VSS
XBYPASS bypass vss vss half

* hold butterfly of a gated cell on the same VGND
* after the leakage window, Q is forced and ramped, then QB
* switches join the forcing sources so that one cell gives both curves in one transient
VDDHOLD hold_vdd 0 {vdd}
EHOLD hold_vgnd 0 vgnd 0 1
XHOLD hold_vdd hold_vdd vss hold_vdd hold_vgnd vss bitcell
VCTRLQ ctrl_q 0 pwl(0 0 1.0u 0 1.01u 1 2.1u 1 2.11u 0)
VCTRLQB ctrl_qb 0 pwl(0 0 2.2u 0 2.21u 1 3.3u 1 3.31u 0)
VQ force_q 0 pwl(0 0 1.1u 0 2.0u {vdd})
VQB force_qb 0 pwl(0 0 2.3u 0 3.2u {vdd})
SQ force_q xhold.q ctrl_q 0 forcing
SQB force_qb xhold.qb ctrl_qb 0 forcing
.model forcing sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15
.nodeset v(xhold.q)=0 v(xhold.qb)={vdd}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7

* equilibrium from the cell states
op
print all > hold_op.txt

* idle current, from a transient that starts at the operating point
save i(VLOW) i(VGATED) i(VBYPASS) v(vgnd) v(low) v(ctrl_q) v(ctrl_qb) v(xhold.q) v(xhold.qb)
tran 10n 3.4u
meas tran current_low avg i(VLOW) from=0.5u to=1u
meas tran current_gated avg i(VGATED) from=0.5u to=1u
meas tran current_bypass avg i(VBYPASS) from=0.5u to=1u
meas tran vgnd_end find v(vgnd) at=1u
let supply = v(low)[0]
print supply vgnd_end current_low current_gated current_bypass > hold_tran.txt
wrdata hold_butterfly.txt v(ctrl_q) v(ctrl_qb) v(xhold.q) v(xhold.qb)

* operating point again at ten times the gmin, for its share
save all
option gmin=1e-16
op
print i(VLOW) i(VGATED) i(VBYPASS) v(vgnd) > hold_gmin.txt
rusage all
.endc
.end
