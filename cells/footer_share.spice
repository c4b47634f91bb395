* one sixteenth of the sleep footer and of its clamp
.subckt footer_share VGND AWAKE VSS

* 50 mV access lift at ff_hot, w and l from make build/sizing/footer.json (86.4 um total at 0.25 um)
XF VGND AWAKE VSS VSS sky130_fd_pr__nfet_01v8 w=5.40 l=0.25 ad=1.566 as=1.566 pd=11.38 ps=11.38

* diode-connected clamp, off in access, which holds VGND in hold where it runs highest (fs_hot)
* without it the drawn cell areas let VGND reach 1.29 V at fs_hot, and every gated cell loses its data
* the narrowest share at the longest swept length, because any drawable clamp pins VGND well below
* the hold SNM limit and a weaker one keeps more of the cut
XC VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
