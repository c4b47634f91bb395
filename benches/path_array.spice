* slices of the read and write path benches' array
* the other pairs keep only rows 0, 1 and 15, which these benches access, with their precharge, mux,
* footer share and sense amplifier, so the wordline, SAE, PRE_B, SEL and VGND loads of the accessed
* rows stay transistors; karso_array_path is typed out from karso_array by the build
.include ../cells/column.spice
.include ../cells/column_peer.spice
.include ../build/path/karso_array_path.spice

.subckt column_slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SEL_B DL DLB SAE Q AWAKE VGND VDD VSS

* accessed rows
XB0 BLF BLBF WL0 VDD VSS VSS bitcell
XB1 BLF BLBF WL1 VDD VSS VSS bitcell
XB15 BLM BLBM WL15 VDD VGND VSS bitcell

* bitlines
XWBL1 BLP BLM VSS wire_pi3 r=12.8 c=2.6f
XWBL2 BLM BLF VSS wire_pi3 r=12.8 c=2.6f
XWBLB1 BLBP BLBM VSS wire_pi3 r=12.8 c=2.6f
XWBLB2 BLBM BLBF VSS wire_pi3 r=12.8 c=2.6f

* periphery
XPRE BLP BLBP PRE_B VDD precharge
XMUX BLP BLBP DL DLB SEL SEL_B VDD VSS mux_leg
XFOOT VGND AWAKE VSS footer_share
XSA DL DLB SAE Q VDD VSS sense_amp
.ends

.subckt column_slice_peer WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B SEL SEL_B DL DLB AWAKE VGND VDD VSS

* accessed rows
XB0 BLF BLBF WL0 VDD VSS VSS bitcell
XB1 BLF BLBF WL1 VDD VSS VSS bitcell
XB15 BLM BLBM WL15 VDD VGND VSS bitcell

* bitlines
XWBL1 BLP BLM VSS wire_pi3 r=12.8 c=2.6f
XWBL2 BLM BLF VSS wire_pi3 r=12.8 c=2.6f
XWBLB1 BLBP BLBM VSS wire_pi3 r=12.8 c=2.6f
XWBLB2 BLBM BLBF VSS wire_pi3 r=12.8 c=2.6f

* periphery
XPRE BLP BLBP PRE_B VDD precharge
XMUX BLP BLBP DL DLB SEL SEL_B VDD VSS mux_leg
XFOOT VGND AWAKE VSS footer_share
.ends

* the macro with this array, probed by the same paths as karso
.subckt karso_path CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
XCTRL CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDD VSS karso_ctrl
XCORE PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso_core_path
.ends

.subckt karso_core_path PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
XPER PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 VDD VSS karso_periphery
XARRAY PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VGND VDD VSS karso_array_path
.ends
