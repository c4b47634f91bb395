* karso, 32 words of 8 bits with the payload half power gated
.include column.spice
.include column_peer.spice
.include write_driver.spice
.include row_decoder.spice
.include control_drivers.spice
.include wire_pi3.spice
.include ../build/ctrl/karso_ctrl.spice
.include ../build/kit/karso_cells.spice

.subckt karso CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
* controller, synthesised to kit cells
XCTRL CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDD VSS karso_ctrl

* array, decoder and periphery
XCORE PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso_core
.ends

.subckt karso_core PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
XPER PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 VDD VSS karso_periphery
XARRAY PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VGND VDD VSS karso_array
.ends

.subckt karso_periphery PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 VDD VSS
* drivers and matched delays
XDRV PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R PRE_B WLEN SAE WDEN SEL SEL_B AWAKE VDD VSS control_drivers

* row decoder
XDEC AR1 AR2 AR3 AR4 WLEN WLD0 WLD1 WLD2 WLD3 WLD4 WLD5 WLD6 WLD7 WLD8 WLD9 WLD10 WLD11 WLD12 WLD13 WLD14 WLD15 VDD VSS row_decoder

* wordlines, 19.2 um of metal 1 each half, pairs 0 to 3 at the middle and 4 to 7 at the far end
XWA0 WLD0 WLM0 VSS wire_pi3 r=17 c=3.5f
XWB0 WLM0 WLF0 VSS wire_pi3 r=17 c=3.5f
XWA1 WLD1 WLM1 VSS wire_pi3 r=17 c=3.5f
XWB1 WLM1 WLF1 VSS wire_pi3 r=17 c=3.5f
XWA2 WLD2 WLM2 VSS wire_pi3 r=17 c=3.5f
XWB2 WLM2 WLF2 VSS wire_pi3 r=17 c=3.5f
XWA3 WLD3 WLM3 VSS wire_pi3 r=17 c=3.5f
XWB3 WLM3 WLF3 VSS wire_pi3 r=17 c=3.5f
XWA4 WLD4 WLM4 VSS wire_pi3 r=17 c=3.5f
XWB4 WLM4 WLF4 VSS wire_pi3 r=17 c=3.5f
XWA5 WLD5 WLM5 VSS wire_pi3 r=17 c=3.5f
XWB5 WLM5 WLF5 VSS wire_pi3 r=17 c=3.5f
XWA6 WLD6 WLM6 VSS wire_pi3 r=17 c=3.5f
XWB6 WLM6 WLF6 VSS wire_pi3 r=17 c=3.5f
XWA7 WLD7 WLM7 VSS wire_pi3 r=17 c=3.5f
XWB7 WLM7 WLF7 VSS wire_pi3 r=17 c=3.5f
XWA8 WLD8 WLM8 VSS wire_pi3 r=17 c=3.5f
XWB8 WLM8 WLF8 VSS wire_pi3 r=17 c=3.5f
XWA9 WLD9 WLM9 VSS wire_pi3 r=17 c=3.5f
XWB9 WLM9 WLF9 VSS wire_pi3 r=17 c=3.5f
XWA10 WLD10 WLM10 VSS wire_pi3 r=17 c=3.5f
XWB10 WLM10 WLF10 VSS wire_pi3 r=17 c=3.5f
XWA11 WLD11 WLM11 VSS wire_pi3 r=17 c=3.5f
XWB11 WLM11 WLF11 VSS wire_pi3 r=17 c=3.5f
XWA12 WLD12 WLM12 VSS wire_pi3 r=17 c=3.5f
XWB12 WLM12 WLF12 VSS wire_pi3 r=17 c=3.5f
XWA13 WLD13 WLM13 VSS wire_pi3 r=17 c=3.5f
XWB13 WLM13 WLF13 VSS wire_pi3 r=17 c=3.5f
XWA14 WLD14 WLM14 VSS wire_pi3 r=17 c=3.5f
XWB14 WLM14 WLF14 VSS wire_pi3 r=17 c=3.5f
XWA15 WLD15 WLM15 VSS wire_pi3 r=17 c=3.5f
XWB15 WLM15 WLF15 VSS wire_pi3 r=17 c=3.5f

* write drivers, one a bit pair
XWD0 DR0 WDEN DL0 DLB0 VDD VSS write_driver
XWD1 DR1 WDEN DL1 DLB1 VDD VSS write_driver
XWD2 DR2 WDEN DL2 DLB2 VDD VSS write_driver
XWD3 DR3 WDEN DL3 DLB3 VDD VSS write_driver
XWD4 DR4 WDEN DL4 DLB4 VDD VSS write_driver
XWD5 DR5 WDEN DL5 DLB5 VDD VSS write_driver
XWD6 DR6 WDEN DL6 DLB6 VDD VSS write_driver
XWD7 DR7 WDEN DL7 DLB7 VDD VSS write_driver
.ends

.subckt karso_array PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VGND VDD VSS
* bit pairs, even column selected by A0 low
XC0 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL_B SEL DL0 DLB0 SAE Q0 AWAKE VGND VDD VSS column
XC1 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL SEL_B DL0 DLB0 AWAKE VGND VDD VSS column_peer

XC2 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL_B SEL DL1 DLB1 SAE Q1 AWAKE VGND VDD VSS column
XC3 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL SEL_B DL1 DLB1 AWAKE VGND VDD VSS column_peer

XC4 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL_B SEL DL2 DLB2 SAE Q2 AWAKE VGND VDD VSS column
XC5 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL SEL_B DL2 DLB2 AWAKE VGND VDD VSS column_peer

XC6 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL_B SEL DL3 DLB3 SAE Q3 AWAKE VGND VDD VSS column
XC7 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B SEL SEL_B DL3 DLB3 AWAKE VGND VDD VSS column_peer

XC8 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL_B SEL DL4 DLB4 SAE Q4 AWAKE VGND VDD VSS column
XC9 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL SEL_B DL4 DLB4 AWAKE VGND VDD VSS column_peer

XC10 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL_B SEL DL5 DLB5 SAE Q5 AWAKE VGND VDD VSS column
XC11 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL SEL_B DL5 DLB5 AWAKE VGND VDD VSS column_peer

XC12 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL_B SEL DL6 DLB6 SAE Q6 AWAKE VGND VDD VSS column
XC13 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL SEL_B DL6 DLB6 AWAKE VGND VDD VSS column_peer

XC14 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL_B SEL DL7 DLB7 SAE Q7 AWAKE VGND VDD VSS column
XC15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B SEL SEL_B DL7 DLB7 AWAKE VGND VDD VSS column_peer
.ends
