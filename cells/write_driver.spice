* write driver, pulls DL or DLB low
.subckt write_driver D WDEN DL DLB VDD VSS

* data inverter
* either device off in sleep, so an hvt pfet and nfets at 0.18 um
XNI DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPI DB D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58

* enable and data nfets at 0.18 um and narrower, since one enable nfet holds a data line at VDD in
* sleep, and a gated write at ss_cold still flips the cell well inside 2 ns through the mux
XNL1 DL WDEN SL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=2.3
XNL2 SL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.189 as=0.3654 pd=2.82 ps=3.1
XNR1 DLB WDEN SR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=2.3
XNR2 SR D VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.189 as=0.3654 pd=2.82 ps=3.1
.ends
