* second column of a pair, without sense amplifier
.include bitcell.spice
.include footer_share.spice
.include precharge.spice
.include mux_leg.spice
.include wire_pi3.spice

.subckt column_peer WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SEL_B DL DLB AWAKE VGND VDD VSS

* header rows on VSS, far from the periphery
XB0 BLF BLBF WL0 VDD VSS VSS bitcell
XB1 BLF BLBF WL1 VDD VSS VSS bitcell
XB2 BLF BLBF WL2 VDD VSS VSS bitcell
XB3 BLF BLBF WL3 VDD VSS VSS bitcell
XB4 BLF BLBF WL4 VDD VSS VSS bitcell
XB5 BLF BLBF WL5 VDD VSS VSS bitcell
XB6 BLF BLBF WL6 VDD VSS VSS bitcell
XB7 BLF BLBF WL7 VDD VSS VSS bitcell

* payload rows on VGND, next to the periphery for a short VGND strap
XB8 BLM BLBM WL8 VDD VGND VSS bitcell
XB9 BLM BLBM WL9 VDD VGND VSS bitcell
XB10 BLM BLBM WL10 VDD VGND VSS bitcell
XB11 BLM BLBM WL11 VDD VGND VSS bitcell
XB12 BLM BLBM WL12 VDD VGND VSS bitcell
XB13 BLM BLBM WL13 VDD VGND VSS bitcell
XB14 BLM BLBM WL14 VDD VGND VSS bitcell
XB15 BLM BLBM WL15 VDD VGND VSS bitcell

* bitlines, 14.4 um of metal 1 each half at 0.89 ohm/um and 0.18 fF/um
XWBL1 BLP BLM VSS wire_pi3 r=12.8 c=2.6f
XWBL2 BLM BLF VSS wire_pi3 r=12.8 c=2.6f
XWBLB1 BLBP BLBM VSS wire_pi3 r=12.8 c=2.6f
XWBLB2 BLBM BLBF VSS wire_pi3 r=12.8 c=2.6f

* periphery
XPRE BLP BLBP PRE_B VDD precharge
XMUX BLP BLBP DL DLB SEL SEL_B VDD VSS mux_leg
XFOOT VGND AWAKE VSS footer_share
.ends
