* 6T bitcell
.subckt bitcell BL BLB WL VDD VGND VSS

* junction areas from the drawn cell bitcell, written by layout/column.py --update: bitline and
* ground contacts shared with the mirrored row and halved, storage node split between pull-down and access

* pull-ups at 0.5 um, so the off pull-up, which a raised VGND cuts only through DIBL, leaks less than
* the junctions at fs_hot and VGND there stays low without a clamp
XPL Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XPR QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* pull-downs on VGND, bodies on VSS
* 0.55 um is the narrowest that keeps the read SNM of a gated cell at every corner, and its smaller
* storage node and channel leak less in hold
XNL Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0845 as=0.07975 pd=0.875 ps=0.84
XNR QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0845 as=0.07975 pd=0.875 ps=0.84

* access
XAL BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=0.0845 pd=1.11 ps=0.875
XAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1449 as=0.0845 pd=1.11 ps=0.875
.ends
