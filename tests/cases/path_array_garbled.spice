.subckt karso_array PRE_B VGND VDD VSS
XWPRE1 PRE_B PRE_B_F VSS wire_pi3 r=17 c=3.5f
XC0 WL0 PRE_B_F VG0 VDD VSS column
XC1 WL0 PRE_B_F VG1 VDD VSS column_peer
XC2 WL0 PRE_B_F VG2 VDD VSS column
XC4 WL0 PRE_B_F VG4 VDD VSS column
XC5 WL0 PRE_B_F VG5 VDD VSS column_peer
XC6 WL0 PRE_B_F VG6 VDD VSS column
XC7 WL0 PRE_B_F VG7 VDD VSS column_peer
XC8 WL0 PRE_B_F VG8 VDD VSS column
XC9 WL0 PRE_B_F VG9 VDD VSS column_peer
XC10 WL0 PRE_B_F VG10 VDD VSS column
XC11 WL0 PRE_B_F VG11 VDD VSS column_peer
XC12 WL0 PRE_B_F VG12 VDD VSS column
XC13 WL0 PRE_B_F VG13 VDD VSS column_peer
XC14 WL0 PRE_B_F VG14 VDD VSS column
XC15 WL0 PRE_B_F VG15 VDD VSS column_peer
.ends
