* 2:1 column mux, one leg
.subckt mux_leg BL BLB DL DLB SEL SEL_B VDD VSS

* junction areas from the drawn column, written by layout/column.py --update

* nfet passes the write low, pfet passes the read split near VDD
XNL BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.441 as=0.441 pd=3.22 ps=3.22
XPL BL SEL_B DL VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.441 as=0.441 pd=3.22 ps=3.22
XNR BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.441 as=0.441 pd=3.22 ps=3.22
XPR BLB SEL_B DLB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.441 as=0.441 pd=3.22 ps=3.22
.ends
