hold static noise margin of a gated cell at the hold VGND of the gated half
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* the hold equilibrium is set by currents of a few fA per cell at cold
* Newton needs a few thousand iterations at this abstol; with the default limit ngspice falls
* back to gmin stepping, which drops the nodesets and lands on the collapsed state
.option gmin=1e-18 abstol=1e-17 itl1=2000

* rows of the gated half, checkerboard, wordlines off, bitlines held at VDD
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

* row 0 without its column 0 cell, which is the measured one
.subckt row_open vdd vgnd vss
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
.nodeset v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)={vdd} v(x2.qb)=0
.nodeset v(x3.q)=0 v(x3.qb)={vdd} v(x4.q)={vdd} v(x4.qb)=0
.nodeset v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)={vdd} v(x6.qb)=0
.nodeset v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)={vdd} v(x8.qb)=0
.nodeset v(x9.q)=0 v(x9.qb)={vdd} v(x10.q)={vdd} v(x10.qb)=0
.nodeset v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)={vdd} v(x12.qb)=0
.nodeset v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)={vdd} v(x14.qb)=0
.nodeset v(x15.q)=0 v(x15.qb)={vdd}
.ends

* supplies, footer off
VDD vdd 0 {vdd}
VSS vss 0 0
VAWAKE awake 0 0

* the whole gated half on one VGND, because mismatch of a single column and its footer share
* spreads VGND several times wider than the 128 cells and 16 shares of the half do
XR0 vdd vgnd vss row_open
XR1 vdd vgnd vss row_odd
XR2 vdd vgnd vss row_even
XR3 vdd vgnd vss row_odd
XR4 vdd vgnd vss row_even
XR5 vdd vgnd vss row_odd
XR6 vdd vgnd vss row_even
XR7 vdd vgnd vss row_odd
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

* measured cell, row 0 column 0, Q high
XM vdd vdd vss vdd vgnd vss bitcell
.nodeset v(xm.q)={vdd} v(xm.qb)=0

* pin of VGND, open for the operating point, then closed at the level found for the sweeps
* an open resistor is 1e18 ohm, since the whole half leaks under 1 pA at -40 C
VPIN pin 0 0
RPIN pin vgnd 1e18

* forcing of the measured cell
* one resistor closes per sweep, so both curves come from the same devices and mismatch draw
* the sweeps are slow transient ramps: ngspice takes about 14 iterations a point on a dc sweep in
* its hspice mode, 20 times as long with the half in the matrix, and 100 us leaves the coupling
* current of the ramp at some fA
VQ force_q 0 PWL(0 0 100u {vdd})
RQ force_q xm.q 1e18
VQB force_qb 0 PWL(0 0 100u {vdd})
RQB force_qb xm.qb 1e18

.control
option numdgt=7

* hold equilibrium
op

* every cell state at it
print v(vdd) v(vgnd) v(xm.q) v(xm.qb) > hold_cells.txt
foreach column 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  print v(xr0.x{$column}.q) v(xr0.x{$column}.qb) >> hold_cells.txt
end
foreach row 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    print v(xr{$row}.x{$column}.q) v(xr{$row}.x{$column}.qb) >> hold_cells.txt
  end
end
let vgnd_mv = 1000 * v(vgnd)
echo "vgnd_mv = $&vgnd_mv"
set ground = "$&v(vgnd)"
alter VPIN dc = $ground
alter RPIN 1e-3

* right inverter, Q forced
alter RQ 1e-3
tran 0.25u 100u 0 0.25u
let forced = v(force_q)
setscale forced
wrdata hold_right.txt v(xm.qb)

* left inverter, QB forced
alter RQ 1e18
alter RQB 1e-3
tran 0.25u 100u 0 0.25u
let forced = v(force_qb)
setscale forced
wrdata hold_left.txt v(xm.q)
.endc
.end
