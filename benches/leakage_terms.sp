hold leakage of one gated cell by mechanism, at VGND = 0 and at the hold VGND
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice

* n-well of one drawn cell: a strip 2.05 um wide along the column, 1.115 um of cell height, its two
* long edges and a share of the strip ends
.param nwell_area=2.29 nwell_perimeter=2.49

* gated half, checkerboard, wordlines off, bitlines held at VDD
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

* one cell taken apart, each mechanism on its own devices and ammeters
* channel copies have no junctions, so their source carries the channel and their body the
* gate-induced drain leakage; junction copies have drain, gate and source on one node, so only
* the junction conducts, into the body
* the geometry must match cells/bitcell.spice; the closure row catches a stale copy at the hot
* corners, where the junctions carry a fifth of the cell current or more
* a junction of exactly zero area leaks 1e-14 A in ngspice's BSIM4, more than a cold cell, so the
* junctions left out get 1e-6 um2 instead
.subckt split vdd q qb vgnd up_source down_source access_source gidl_n gidl_p high_n low_n junction_p

* channels, Q high and QB low
XC_PL q qb vdd gidl_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=1e-6 as=1e-6 pd=0 ps=0
XC_PR qb q up_source gidl_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=1e-6 as=1e-6 pd=0 ps=0
XC_NL q qb down_source gidl_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=1e-6 as=1e-6 pd=0 ps=0
XC_NR qb q vgnd gidl_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=1e-6 as=1e-6 pd=0 ps=0
XC_AL vdd 0 q gidl_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1e-6 as=1e-6 pd=0 ps=0
XC_AR vdd 0 access_source gidl_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=1e-6 as=1e-6 pd=0 ps=0

* n+ junctions of the nodes at VDD: Q and both bitline drains
XJ_NL_D q q q high_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0845 as=1e-6 pd=0.875 ps=0
XJ_AL_S q q q high_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0845 as=1e-6 pd=0.875 ps=0
XJ_AL_D vdd vdd vdd high_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=1e-6 pd=1.11 ps=0
XJ_AR_D vdd vdd vdd high_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=1e-6 pd=1.11 ps=0

* n+ junctions of the nodes at VGND: QB and both pull-down sources
XJ_NR_D qb qb qb low_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0845 as=1e-6 pd=0.875 ps=0
XJ_AR_S qb qb qb low_n sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0845 as=1e-6 pd=0.875 ps=0
XJ_NL_S vgnd vgnd vgnd low_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.07975 as=1e-6 pd=0.84 ps=0
XJ_NR_S vgnd vgnd vgnd low_n sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.07975 as=1e-6 pd=0.84 ps=0

* p+ junctions in the n-well
XJ_PL_D q q q junction_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1e-6 pd=1.42 ps=0
XJ_PR_D qb qb qb junction_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=1e-6 pd=1.42 ps=0
XJ_PL_S vdd vdd vdd junction_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=1e-6 pd=0.71 ps=0
XJ_PR_S vdd vdd vdd junction_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.0609 as=1e-6 pd=0.71 ps=0
.ends

* supplies, footer off
VDD vdd 0 {vdd}
VSS vss 0 0
VAWAKE awake 0 0

XR0 vdd vgnd vss row_even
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

* whole cells, Q high, each port on its own ammeter, one on ground and one on a copy of the hold VGND
* the copy keeps the measured cell from loading the half
EHOLD ground_hold 0 vgnd 0 1
.subckt probe ground
VCELL vdd_cell 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VGROUND ground_cell ground 0
VBODY body 0 0
XCELL bl blb 0 vdd_cell ground_cell body bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.ends
XWHOLE_ZERO 0 probe
XWHOLE_HOLD ground_hold probe

* split cells at the node voltages of the whole ones
EQ_ZERO q_zero 0 xwhole_zero.xcell.q 0 1
EQB_ZERO qb_zero 0 xwhole_zero.xcell.qb 0 1
EQ_HOLD q_hold 0 xwhole_hold.xcell.q 0 1
EQB_HOLD qb_hold 0 xwhole_hold.xcell.qb 0 1
.subckt ammeters vdd q qb ground
VUP vdd up_source 0
VDOWN down_source ground 0
VGIDL_N gidl_n 0 0
VGIDL_P vdd gidl_p 0
VHIGH high_n 0 0
VLOW low_n 0 0
VP vdd junction_p 0
VACCESS access_source qb 0
XS vdd q qb ground up_source down_source access_source gidl_n gidl_p high_n low_n junction_p split
.ends
XSPLIT_ZERO vdd q_zero qb_zero 0 ammeters
XSPLIT_HOLD vdd q_hold qb_hold ground_hold ammeters

* n-well of one cell to the substrate
VWELL vdd well 0
XWELL 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area={nwell_area} perim={nwell_perimeter}

.control
option numdgt=7

* Newton needs a few thousand iterations at this abstol, and the default limit sends ngspice to gmin
* stepping, which drops the nodesets
set gmin_value = 1e-20
option gmin=$gmin_value abstol=1e-17 itl1=2000
op

* pA into the cell from VDD and the bitlines, and what leaves it through VGND
foreach case zero hold
  let cell_pa_{$case} = -1e12 * (v.xwhole_{$case}.vcell#branch + v.xwhole_{$case}.vbl#branch + v.xwhole_{$case}.vblb#branch)
  let through_vgnd_pa_{$case} = 1e12 * v.xwhole_{$case}.vground#branch
  let pull_up_channel_pa_{$case} = 1e12 * v.xsplit_{$case}.vup#branch
  let pull_down_channel_pa_{$case} = 1e12 * v.xsplit_{$case}.vdown#branch
  let access_channel_pa_{$case} = 1e12 * v.xsplit_{$case}.vaccess#branch
  let gidl_n_pa_{$case} = 1e12 * v.xsplit_{$case}.vgidl_n#branch
  let gidl_p_pa_{$case} = 1e12 * v.xsplit_{$case}.vgidl_p#branch
  let junction_high_n_pa_{$case} = 1e12 * v.xsplit_{$case}.vhigh#branch
  let junction_p_pa_{$case} = 1e12 * v.xsplit_{$case}.vp#branch
  let junction_vdd_pa_{$case} = junction_high_n_pa_{$case} + junction_p_pa_{$case}
  let junction_vgnd_pa_{$case} = 1e12 * v.xsplit_{$case}.vlow#branch
  let terms_pa_{$case} = pull_up_channel_pa_{$case} + pull_down_channel_pa_{$case} + access_channel_pa_{$case} + gidl_n_pa_{$case} + gidl_p_pa_{$case} + junction_vdd_pa_{$case}
  let closure_pct_{$case} = 100 * terms_pa_{$case} / cell_pa_{$case}
  let cell_split_mv_{$case} = 1000 * (v(xwhole_{$case}.xcell.q) - v(xwhole_{$case}.xcell.qb))
end

* what flows through VGND is all that a footer can reach
let cuttable_pct = 100 * through_vgnd_pa_zero / cell_pa_zero
let cuttable_without_pull_up_pct = 100 * (through_vgnd_pa_zero - pull_up_channel_pa_zero) / cell_pa_zero
let cell_cut_pct = 100 * (1 - cell_pa_hold / cell_pa_zero)
let vgnd_hold_mv = 1000 * v(vgnd)
let nwell_pa = 1e12 * vwell#branch
let nwell_share_pct = 100 * nwell_pa / cell_pa_zero

* gmin sits across every drain and source junction of the whole cell
let gmin = $gmin_value
let volts_zero = 2 * v(vdd) - v(xwhole_zero.xcell.q) - v(xwhole_zero.xcell.qb) + 2 * v(xwhole_zero.xcell.q) + 2 * v(xwhole_zero.xcell.qb) + 2 * v(vdd)
let volts_hold = 2 * v(vdd) - v(xwhole_hold.xcell.q) - v(xwhole_hold.xcell.qb) + 2 * v(xwhole_hold.xcell.q) + 2 * v(xwhole_hold.xcell.qb) + 2 * v(vdd) + 2 * v(vgnd)
let share_zero = 100 * gmin * 1e12 * volts_zero / cell_pa_zero
let share_hold = 100 * gmin * 1e12 * volts_hold / cell_pa_hold
let gmin_share_pct = share_zero
if share_hold > share_zero
  let gmin_share_pct = share_hold
end

foreach case zero hold
  foreach term cell through_vgnd pull_up_channel pull_down_channel access_channel gidl_n gidl_p junction_high_n junction_p junction_vdd junction_vgnd terms
    let value = {$term}_pa_{$case}
    echo "{$term}_pa_{$case} = $&value"
  end
  let value = closure_pct_{$case}
  echo "closure_pct_{$case} = $&value"
  let value = cell_split_mv_{$case}
  echo "cell_split_mv_{$case} = $&value"
end
foreach name vgnd_hold_mv cuttable_pct cuttable_without_pull_up_pct cell_cut_pct nwell_pa nwell_share_pct gmin_share_pct
  let value = {$name}
  echo "$name = $&value"
end
.endc
.end
