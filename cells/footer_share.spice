* one sixteenth of the sleep footer
.subckt footer_share VGND AWAKE VSS

* 50 mV access lift at ff_hot, w and l from make build/sizing/footer.json (86.4 um total at 0.25 um)
* the hold window does not close at tt, ff_hot and fs_hot with this footer alone
XF VGND AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=5.40 l=0.25 ad=1.566 as=1.566 pd=11.38 ps=11.38
.ends
