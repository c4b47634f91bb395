* one sixteenth of the sleep footer
.subckt footer_share VGND AWAKE VSS

* junction areas from the drawn column, written by layout/column.py --update

* 50 mV access lift at ff_hot, w and l from make build/sizing/footer.json with the 0.42/0.35 pull-up (86.4 um total at 0.25 um)
* the hold window does not close at fs_hot, where the off pull-ups and the junction floor cap the gated cut near 22%
XF VGND AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=5.40 l=0.25 ad=0.837 as=1.2285 pd=6.64 ps=9.92
.ends
