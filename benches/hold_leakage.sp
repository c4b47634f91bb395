hold leakage of the array, footer off against VGND on VSS
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* rows in a checkerboard, bitlines held at VDD; wordlines tied to VSS below
.include hold_array.spice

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
XLOW vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss low vss vss half

* rows 8 to 15 behind the footer, off
XGATED vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss gated vgnd vss half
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
