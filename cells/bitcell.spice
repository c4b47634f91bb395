* 6T bitcell
.subckt bitcell BL BLB WL VDD VGND VSS

* junction areas estimated for a drawn cell: the bitline and ground contacts are shared with the
* next cell, so those diffusions carry half their area, and each storage node is one diffusion
* (0.84 x 0.29) split between its pull-down drain and access source in proportion to width

* pull-ups at 0.35 um, so the nmos terms that a raised VGND cuts dominate the hold leakage
XPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs on VGND, bodies on VSS
* twice the access width keeps the read SNM of a gated cell with VGND lifted by 50 mV
XNL Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1624 as=0.1218 pd=1.507 ps=1.13
XNR QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1624 as=0.1218 pd=1.507 ps=1.13

* access
XAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0812 pd=0.71 ps=0.753
XAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0812 pd=0.71 ps=0.753
.ends
