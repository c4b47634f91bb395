* bitline precharge and equalise
.subckt precharge BL BLB PRE_B VDD

* 25 fF bitline back to VDD well inside the 15 ns precharge phase
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPBLB BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* equalise, small because the bitlines only differ by the last write's swing
XEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends
