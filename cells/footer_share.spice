* one sixteenth of the sleep footer
.subckt footer_share VGND AWAKE VSS

* junction areas from the drawn column, written by layout/column.py --update

* 50 mV access lift at ff_hot, w and l from make build/sizing/footer.json with the 0.42/0.5 pull-up and
* 0.55 um pull-down (73.2 um total at 0.25 um, the least leaky length for that lift)
* no clamp: with these cells VGND in hold peaks near 0.6 V at ss_cold and stays near 40 mV at fs_hot
XF VGND AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=4.57 l=0.25 ad=0.7068 as=1.0374 pd=5.8 ps=8.66
.ends
