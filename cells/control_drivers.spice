* drivers of the array controls, matched wordline and write enable delays
.subckt control_drivers PRE_B_IN WLEN_IN SAE_IN WDEN_IN SEL_IN AWAKE_IN PRE_B WLEN SAE WDEN SEL SEL_B AWAKE VDD VSS

* precharge, 16 precharge cells of 2.3 um pfet gate each
* precharge turns on through the delay chain, so the wordline has fallen before the equaliser shorts
* the bitlines. Released at once, since an early release does no harm.
XP0 PRE_B_IN PRE_B_DLY VDD VSS control_drivers_delay
XP1 PRE_B_IN PRE_B_DLY PRE_BX VDD VSS control_drivers_nor2
* pull-up off in sleep
XP2 PRE_BX PRE_B VDD VSS control_drivers_inv_hvt wn=2 wp=6

* sense enable, 8 tails and reset pfets
* nfet off in sleep, pfet widened for the larger pull-up of XS2
XS1 SAE_IN SAEX VDD VSS control_drivers_inv wn=1 lnfet=0.18 wp=1.68
* pull-up off in sleep
XS2 SAEX SAE VDD VSS control_drivers_inv_hvt wn=2 wp=6

* column select, true and complement within one small stage of each other
* either half off in sleep, so hvt pfets and nfets at 0.18 um
XC1 SEL_IN SELX VDD VSS control_drivers_inv_hvt wn=0.84 lnfet=0.18 wp=2.5 lpfet=0.2
XC2 SELX SEL VDD VSS control_drivers_inv_hvt wn=1.26 lnfet=0.18 wp=4.2 lpfet=0.2
XC3 SEL_IN SEL_B VDD VSS control_drivers_inv_hvt wn=1.26 lnfet=0.18 wp=4.2 lpfet=0.2

* footer gate, about 400 fF over the 16 shares
* off in sleep: the nfets of XA1 and XA3, the pfets of XA2 and XA4
* XA3's nfet stays at 0.15 um, where the kit's 8 um bin leaks no more than 0.18 um does
XA1 AWAKE_IN AWX1 VDD VSS control_drivers_inv wn=1 lnfet=0.18 wp=2
XA2 AWX1 AWX2 VDD VSS control_drivers_inv_hvt wn=2 wp=6 lpfet=0.2
XA3 AWX2 AWX3 VDD VSS control_drivers_inv wn=8 wp=5
XA4 AWX3 AWAKE VDD VSS control_drivers_inv_hvt wn=6 wp=24 lpfet=0.2

* matched delays
* the enables rise only after the clock-gated address, select and data have settled, because their registers
* switch on the free clock at the same edge. Falling edges skip the chain so the pulse ends on time.
XW1 WLEN_IN WLEN_DLY VDD VSS control_drivers_delay
XW2 WLEN_IN WLEN_DLY WLEN_NB VDD VSS control_drivers_nand2
* pull-up off in sleep
XW3 WLEN_NB WLEN VDD VSS control_drivers_inv_hvt wn=1 wp=3.5
XD1 WDEN_IN WDEN_DLY VDD VSS control_drivers_delay
XD2 WDEN_IN WDEN_DLY WDEN_NB VDD VSS control_drivers_nand2
* pull-up off in sleep
XD3 WDEN_NB WDEN VDD VSS control_drivers_inv_hvt wn=1.5 wp=5

* off in sleep when the output is high, so the nfet may be longer
.subckt control_drivers_inv A Y VDD VSS wn=0.64 wp=1.26 lnfet=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnfet} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

* pfet off in sleep with VDD across it
.subckt control_drivers_inv_hvt A Y VDD VSS wn=0.64 wp=2 lnfet=0.15 lpfet=0.18
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnfet} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={lpfet} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

.subckt control_drivers_nand2 A B Y VDD VSS
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt control_drivers_nor2 A B Y VDD VSS
* off in sleep, 0.18 um
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58
XPB Y B M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
.ends

.subckt control_drivers_delay A Y VDD VSS

* four long-channel stages, slow enough to cover the clock gate and register at every corner, also on
* the routed controller at the slow Liberty corner against this chain at ff_hot
* 0.695 um holds the least rise near 0.91 ns at ff_hot under the heavier decoder enable
XN1 Y1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.695 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y1 A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.695 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.695 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.695 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 Y3 Y2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.695 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 Y3 Y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.695 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 Y Y3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.695 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 Y Y3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.695 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
.ends
