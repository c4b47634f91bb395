* 2:1 column mux, one leg
.subckt mux_leg BL BLB DL DLB SEL SEL_B VDD VSS

* junction areas from the drawn column, written by layout/column.py --update

* nfet passes the write low, pfet passes the read split near VDD
* half the first width, since the write has a wide margin and SEL, DL and DLB swing on every access
XNL BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.2205 as=0.2205 pd=1.96 ps=1.96
XPL BL SEL_B DL VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.2205 as=0.2205 pd=1.96 ps=1.96
XNR BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.2205 as=0.2205 pd=1.96 ps=1.96
XPR BLB SEL_B DLB VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.2205 as=0.2205 pd=1.96 ps=1.96
.ends
