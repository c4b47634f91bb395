hold static noise margin of a gated cell at the hold VGND of its column
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* the hold equilibrium is set by currents of a few fA per cell at cold
* Newton needs a few thousand iterations at this abstol; with the default limit ngspice falls
* back to gmin stepping, which drops the nodesets and lands on the collapsed state
.option gmin=1e-18 abstol=1e-17 itl1=2000

* supplies, footer off, wordlines off, bitlines held at VDD
VDD vdd 0 {vdd}
VSS vss 0 0
VAWAKE awake 0 0

* one column of the gated half
* each of the 16 columns holds four cells of each state over its own footer share, so one
* column carries a sixteenth of the half's current through a sixteenth of the footer and
* settles at the same VGND as the whole half
XF vgnd awake vss footer_share
X0 vdd vdd vss vdd cell_ground vss bitcell
X1 vdd vdd vss vdd vgnd vss bitcell
X2 vdd vdd vss vdd vgnd vss bitcell
X3 vdd vdd vss vdd vgnd vss bitcell
X4 vdd vdd vss vdd vgnd vss bitcell
X5 vdd vdd vss vdd vgnd vss bitcell
X6 vdd vdd vss vdd vgnd vss bitcell
X7 vdd vdd vss vdd vgnd vss bitcell
.nodeset v(x0.q)={vdd} v(x0.qb)=0 v(x1.q)=0 v(x1.qb)={vdd}
.nodeset v(x2.q)={vdd} v(x2.qb)=0 v(x3.q)=0 v(x3.qb)={vdd}
.nodeset v(x4.q)={vdd} v(x4.qb)=0 v(x5.q)=0 v(x5.qb)={vdd}
.nodeset v(x6.q)={vdd} v(x6.qb)=0 v(x7.q)=0 v(x7.qb)={vdd}

* ground of the measured cell
* it sits on VGND for the operating point, then on a source held at the VGND found, because
* its own crowbar current in the sweeps would lift a column of eight far more than the half
RTIE vgnd cell_ground 1e-3
VFIX fixed_ground 0 0
RFIX fixed_ground cell_ground 1e12

* forcing of the measured cell
* one resistor closes per sweep, so both curves come from the same devices and mismatch draw
VQ force_q 0 0
RQ force_q x0.q 1e12
VQB force_qb 0 0
RQB force_qb x0.qb 1e12

.control
option numdgt=7

* hold equilibrium
op
print v(vdd) v(vgnd) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb) v(x2.q) v(x2.qb) v(x3.q) v(x3.qb) > hold_cells.txt
print v(x4.q) v(x4.qb) v(x5.q) v(x5.qb) v(x6.q) v(x6.qb) v(x7.q) v(x7.qb) >> hold_cells.txt
let vgnd_mv = 1000 * v(vgnd)
echo "vgnd_mv = $&vgnd_mv"
set full = "$&v(vdd)"
set ground = "$&v(vgnd)"

* measured cell moved to the fixed ground
alter VFIX dc = $ground
alter RFIX 1e-3
alter RTIE 1e12

* right inverter, Q forced
alter RQ 1e-3
dc VQ 0 $full 2m
wrdata hold_right.txt v(x0.qb)

* left inverter, QB forced
alter RQ 1e12
alter RQB 1e-3
dc VQB 0 $full 2m
wrdata hold_left.txt v(x0.q)
rusage all
.endc
.end
