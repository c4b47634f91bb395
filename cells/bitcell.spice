* 6T bitcell
.subckt bitcell BL BLB WL VDD VGND VSS

* junction areas from the drawn cell bitcell (layout/column.py --areas): bitline and ground
* contacts shared with the mirrored row and halved, storage node split between pull-down and access

* pull-ups at 0.35 um, so the nmos terms that a raised VGND cuts dominate the hold leakage
XPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* pull-downs on VGND, bodies on VSS
* twice the access width keeps the read SNM of a gated cell with VGND lifted by 50 mV
XNL Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12075 as=0.1218 pd=1.165 ps=1.13
XNR QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12075 as=0.1218 pd=1.165 ps=1.13

* access
XAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.12075 pd=1 ps=1.165
XAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.12075 pd=1 ps=1.165
.ends
