hold leakage of the array, footer off against VGND on VSS
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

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
VSS vss 0 0
VAWAKE awake 0 0

* n-well of each half to the substrate, 128 cells of the estimate in leakage_terms, which puts it
* above 1% of a cell's leakage at the hot corners
.param nwell_area=2.29 nwell_perimeter=2.49
XWELL_LOW vss low sky130_fd_pr__model__parasitic__diode_pd2nw area={128 * nwell_area} perim={128 * nwell_perimeter}
XWELL_GATED vss gated sky130_fd_pr__model__parasitic__diode_pd2nw area={128 * nwell_area} perim={128 * nwell_perimeter}

* rows 0 to 7 on VSS
* the gated half with its footer bypassed is this same netlist, so its current stands for both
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

.control
set wr_vecnames
set wr_singlescale
option numdgt=7

* leakage needs a gmin far below the cell currents; at this abstol Newton needs a few thousand
* iterations, and the default limit sends ngspice to gmin stepping, which drops the nodesets
set gmin_value = 1e-18
option gmin=$gmin_value abstol=1e-17 itl1=2000
echo "gmin = $gmin_value" > hold_gmin.txt

* idle current from a transient that starts at the nodeset operating point
* its first point is that operating point, so the cell states are read there
tran 10n 0.2u
wrdata hold_start.txt all
meas tran current_low avg i(VLOW) from=0.1u to=0.2u
meas tran current_gated avg i(VGATED) from=0.1u to=0.2u
meas tran vgnd_end find v(vgnd) at=0.2u
let supply = v(low)[0]
print supply vgnd_end current_low current_gated > hold_tran.txt
rusage all
.endc
.end
