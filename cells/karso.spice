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
XDRV PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R PRE_B WLEN_D SAE WDEN_D SEL SEL_B AWAKE VDD VSS control_drivers

* global wires across the macro, 38.4 um of metal 1 each, write enable tapped at the middle
XWWLEN WLEN_D WLEN VSS wire_pi3 r=34 c=7f
XWWDEN1 WDEN_D WDEN_M VSS wire_pi3 r=17 c=3.5f
XWWDEN2 WDEN_M WDEN VSS wire_pi3 r=17 c=3.5f
XWAR1 AR1 ARW1 VSS wire_pi3 r=34 c=7f
XWAR2 AR2 ARW2 VSS wire_pi3 r=34 c=7f
XWAR3 AR3 ARW3 VSS wire_pi3 r=34 c=7f
XWAR4 AR4 ARW4 VSS wire_pi3 r=34 c=7f
XWDR0 DR0 DRW0 VSS wire_pi3 r=34 c=7f
XWDR1 DR1 DRW1 VSS wire_pi3 r=34 c=7f
XWDR2 DR2 DRW2 VSS wire_pi3 r=34 c=7f
XWDR3 DR3 DRW3 VSS wire_pi3 r=34 c=7f
XWDR4 DR4 DRW4 VSS wire_pi3 r=34 c=7f
XWDR5 DR5 DRW5 VSS wire_pi3 r=34 c=7f
XWDR6 DR6 DRW6 VSS wire_pi3 r=34 c=7f
XWDR7 DR7 DRW7 VSS wire_pi3 r=34 c=7f

* row decoder
XDEC ARW1 ARW2 ARW3 ARW4 WLEN WLD0 WLD1 WLD2 WLD3 WLD4 WLD5 WLD6 WLD7 WLD8 WLD9 WLD10 WLD11 WLD12 WLD13 WLD14 WLD15 VDD VSS row_decoder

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
XWD0 DRW0 WDEN_M DL0 DLB0 VDD VSS write_driver
XWD1 DRW1 WDEN_M DL1 DLB1 VDD VSS write_driver
XWD2 DRW2 WDEN_M DL2 DLB2 VDD VSS write_driver
XWD3 DRW3 WDEN_M DL3 DLB3 VDD VSS write_driver
XWD4 DRW4 WDEN DL4 DLB4 VDD VSS write_driver
XWD5 DRW5 WDEN DL5 DLB5 VDD VSS write_driver
XWD6 DRW6 WDEN DL6 DLB6 VDD VSS write_driver
XWD7 DRW7 WDEN DL7 DLB7 VDD VSS write_driver
.ends

.subckt karso_array PRE_B SAE SEL SEL_B AWAKE WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 DL0 DLB0 DL1 DLB1 DL2 DLB2 DL3 DLB3 DL4 DLB4 DL5 DLB5 DL6 DLB6 DL7 DLB7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VGND VDD VSS
* controls along the array, 19.2 um of metal 1 to the middle pairs and as much again to the far ones
XWPRE1 PRE_B PRE_B_M VSS wire_pi3 r=17 c=3.5f
XWPRE2 PRE_B_M PRE_B_F VSS wire_pi3 r=17 c=3.5f
XWSAE1 SAE SAE_M VSS wire_pi3 r=17 c=3.5f
XWSAE2 SAE_M SAE_F VSS wire_pi3 r=17 c=3.5f
XWSEL1 SEL SEL_M VSS wire_pi3 r=17 c=3.5f
XWSEL2 SEL_M SEL_F VSS wire_pi3 r=17 c=3.5f
XWSELB1 SEL_B SEL_B_M VSS wire_pi3 r=17 c=3.5f
XWSELB2 SEL_B_M SEL_B_F VSS wire_pi3 r=17 c=3.5f
XWAWAKE1 AWAKE AWAKE_M VSS wire_pi3 r=17 c=3.5f
XWAWAKE2 AWAKE_M AWAKE_F VSS wire_pi3 r=17 c=3.5f

* VGND strap, 2.4 um of metal 1 between neighbouring footer shares; the port is column 0, at the decoder end
XWVG1 VGND VG1 VSS wire_pi3 r=2.1 c=0.43f
XWVG2 VG1 VG2 VSS wire_pi3 r=2.1 c=0.43f
XWVG3 VG2 VG3 VSS wire_pi3 r=2.1 c=0.43f
XWVG4 VG3 VG4 VSS wire_pi3 r=2.1 c=0.43f
XWVG5 VG4 VG5 VSS wire_pi3 r=2.1 c=0.43f
XWVG6 VG5 VG6 VSS wire_pi3 r=2.1 c=0.43f
XWVG7 VG6 VG7 VSS wire_pi3 r=2.1 c=0.43f
XWVG8 VG7 VG8 VSS wire_pi3 r=2.1 c=0.43f
XWVG9 VG8 VG9 VSS wire_pi3 r=2.1 c=0.43f
XWVG10 VG9 VG10 VSS wire_pi3 r=2.1 c=0.43f
XWVG11 VG10 VG11 VSS wire_pi3 r=2.1 c=0.43f
XWVG12 VG11 VG12 VSS wire_pi3 r=2.1 c=0.43f
XWVG13 VG12 VG13 VSS wire_pi3 r=2.1 c=0.43f
XWVG14 VG13 VG14 VSS wire_pi3 r=2.1 c=0.43f
XWVG15 VG14 VG15 VSS wire_pi3 r=2.1 c=0.43f

* bit pairs, even column selected by A0 low
XC0 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_B_M SEL_M DL0 DLB0 SAE_M Q0 AWAKE_M VGND VDD VSS column
XC1 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_M SEL_B_M DL0 DLB0 AWAKE_M VG1 VDD VSS column_peer

XC2 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_B_M SEL_M DL1 DLB1 SAE_M Q1 AWAKE_M VG2 VDD VSS column
XC3 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_M SEL_B_M DL1 DLB1 AWAKE_M VG3 VDD VSS column_peer

XC4 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_B_M SEL_M DL2 DLB2 SAE_M Q2 AWAKE_M VG4 VDD VSS column
XC5 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_M SEL_B_M DL2 DLB2 AWAKE_M VG5 VDD VSS column_peer

XC6 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_B_M SEL_M DL3 DLB3 SAE_M Q3 AWAKE_M VG6 VDD VSS column
XC7 WLM0 WLM1 WLM2 WLM3 WLM4 WLM5 WLM6 WLM7 WLM8 WLM9 WLM10 WLM11 WLM12 WLM13 WLM14 WLM15 PRE_B_M SEL_M SEL_B_M DL3 DLB3 AWAKE_M VG7 VDD VSS column_peer

XC8 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_B_F SEL_F DL4 DLB4 SAE_F Q4 AWAKE_F VG8 VDD VSS column
XC9 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_F SEL_B_F DL4 DLB4 AWAKE_F VG9 VDD VSS column_peer

XC10 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_B_F SEL_F DL5 DLB5 SAE_F Q5 AWAKE_F VG10 VDD VSS column
XC11 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_F SEL_B_F DL5 DLB5 AWAKE_F VG11 VDD VSS column_peer

XC12 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_B_F SEL_F DL6 DLB6 SAE_F Q6 AWAKE_F VG12 VDD VSS column
XC13 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_F SEL_B_F DL6 DLB6 AWAKE_F VG13 VDD VSS column_peer

XC14 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_B_F SEL_F DL7 DLB7 SAE_F Q7 AWAKE_F VG14 VDD VSS column
XC15 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 PRE_B_F SEL_F SEL_B_F DL7 DLB7 AWAKE_F VG15 VDD VSS column_peer
.ends
