* one column of a pair, with the sense amplifier, drawn by layout/column.py
.include bitcell.spice
.include footer_share.spice
.include precharge.spice
.include mux_leg.spice
.include sense_amp.spice

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SEL_B DL DLB SAE Q AWAKE VGND VDD VSS

* header rows on VSS, far from the periphery
XB0 BL BLB WL0 VDD VSS VSS bitcell
XB1 BL BLB WL1 VDD VSS VSS bitcell
XB2 BL BLB WL2 VDD VSS VSS bitcell
XB3 BL BLB WL3 VDD VSS VSS bitcell
XB4 BL BLB WL4 VDD VSS VSS bitcell
XB5 BL BLB WL5 VDD VSS VSS bitcell
XB6 BL BLB WL6 VDD VSS VSS bitcell
XB7 BL BLB WL7 VDD VSS VSS bitcell

* payload rows on VGND, next to the periphery for a short VGND strap
XB8 BL BLB WL8 VDD VGND VSS bitcell
XB9 BL BLB WL9 VDD VGND VSS bitcell
XB10 BL BLB WL10 VDD VGND VSS bitcell
XB11 BL BLB WL11 VDD VGND VSS bitcell
XB12 BL BLB WL12 VDD VGND VSS bitcell
XB13 BL BLB WL13 VDD VGND VSS bitcell
XB14 BL BLB WL14 VDD VGND VSS bitcell
XB15 BL BLB WL15 VDD VGND VSS bitcell

* periphery
XPRE BL BLB PRE_B VDD precharge
XMUX BL BLB DL DLB SEL SEL_B VDD VSS mux_leg
XFOOT VGND AWAKE VSS footer_share

* sense amplifier of the pair
XSA DL DLB SAE Q VDD VSS sense_amp
.ends
