* bitline precharge and equalise
.subckt precharge BL BLB PRE_B VDD

* junction areas from the drawn column, written by layout/column.py --update

* minimum width still restores a 30 fF bitline in under 1 ns of the 15 ns precharge phase
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.147 pd=1.54 ps=1.54
XPBLB BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.147 pd=1.54 ps=1.54

* equalise
XEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.147 pd=1.54 ps=1.54
.ends
