* bitline precharge and equalise
.subckt precharge BL BLB PRE_B VDD

* junction areas from the drawn column, written by layout/column.py --update

* 25 fF bitline back to VDD well inside the 15 ns precharge phase
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.294 as=0.294 pd=2.38 ps=2.38
XPBLB BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.294 as=0.294 pd=2.38 ps=2.38

* equalise, small because the bitlines only differ by the last write's swing
XEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.224 pd=1.98 ps=1.98
.ends
