KARSO standby, the macro held in sleep with each block on its own supply
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice
.include ../cells/precharge.spice
.include ../cells/mux_leg.spice
.include ../cells/write_driver.spice
.include ../cells/sense_amp.spice
.include ../cells/row_decoder.spice
.include ../cells/control_drivers.spice
.include ../cells/wire_pi3.spice
.include ../build/ctrl/karso_ctrl.spice
.include ../build/kit/karso_cells.spice
.include karso_harness.spice
.include hold_array.spice
.param wire_r=1 wire_c=1

* The array is held as the hold leakage bench holds it, and the periphery's leaf blocks are wired as
* in the macro but each on a supply of its own, so that every block's current is read alone. The
* controller is on the harness's VDD and the pin buffers and output loads on VIO, which is not the
* macro's. The transient starts from initial conditions, not from an operating point: at ss_cold
* the operating point of the whole macro at gmin 1e-18 S failed every ngspice method in 23
* CPU-minutes, and the nodesets of 512 cell nodes cost 30 to 50 s of it at the other corners.
* The cells and the output latches start in their set state and every other node at 0 V, so the
* blocks power up in reset, the controller is clocked into sleep through its pins, and VGND rises
* with the footer off until it balances, as after a real sleep entry. The currents are read after
* seconds, when VGND has settled.

* block supplies
VLOW low 0 {vdd}
VGATED gated 0 {vdd}
VDEC vdd_decoder 0 {vdd}
VDRV vdd_drivers 0 {vdd}
VWRITE vdd_write 0 {vdd}
VAMP vdd_amplifiers 0 {vdd}
VPRE vdd_precharge 0 {vdd}

* pins: reset is released with the clock high, the falling edge at 3.6 ns is the first after reset
* and so samples SLEEP into the sleep register, and the clock stops high after its rise at 6.1 ns
VSRC_CLK SRC_CLK 0 PWL(0 0 1n 0 1.1n {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd})
VSRC_RST_N SRC_RST_N 0 PWL(0 0 2n 0 2.1n {vdd})
VSRC_SLEEP SRC_SLEEP 0 {vdd}
VSRC_CE SRC_CE 0 0
VSRC_WE SRC_WE 0 0
VSRC_A0 SRC_A0 0 0
VSRC_A1 SRC_A1 0 0
VSRC_A2 SRC_A2 0 0
VSRC_A3 SRC_A3 0 0
VSRC_A4 SRC_A4 0 0
VSRC_D0 SRC_D0 0 0
VSRC_D1 SRC_D1 0 0
VSRC_D2 SRC_D2 0 0
VSRC_D3 SRC_D3 0 0
VSRC_D4 SRC_D4 0 0
VSRC_D5 SRC_D5 0 0
VSRC_D6 SRC_D6 0 0
VSRC_D7 SRC_D7 0 0

* controller
XCTRL CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDD VSS karso_ctrl

* drivers. AWAKE is checked but drives no footer: the footer gates are held off by VAWAKE from the
* operating point on, since the reset state is awake and VGND would take seconds to rise after it
XDRV PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R PRE_B WLEN_D SAE WDEN_D SEL SEL_B AWAKE_D vdd_drivers VSS control_drivers

* global wires, as in the macro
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

* row decoder and wordlines
XDEC ARW1 ARW2 ARW3 ARW4 WLEN WLD0 WLD1 WLD2 WLD3 WLD4 WLD5 WLD6 WLD7 WLD8 WLD9 WLD10 WLD11 WLD12 WLD13 WLD14 WLD15 vdd_decoder VSS row_decoder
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

* array controls along the array
XWPRE_B1 PRE_B PRE_B_M VSS wire_pi3 r=17 c=3.5f
XWPRE_B2 PRE_B_M PRE_B_F VSS wire_pi3 r=17 c=3.5f
XWSAE1 SAE SAE_M VSS wire_pi3 r=17 c=3.5f
XWSAE2 SAE_M SAE_F VSS wire_pi3 r=17 c=3.5f
XWSEL1 SEL SEL_M VSS wire_pi3 r=17 c=3.5f
XWSEL2 SEL_M SEL_F VSS wire_pi3 r=17 c=3.5f
XWSEL_B1 SEL_B SEL_B_M VSS wire_pi3 r=17 c=3.5f
XWSEL_B2 SEL_B_M SEL_B_F VSS wire_pi3 r=17 c=3.5f

* array: rows 0 to 7 on VSS, rows 8 to 15 behind the footer, off
XLOW WLM0 WLF0 WLM1 WLF1 WLM2 WLF2 WLM3 WLF3 WLM4 WLF4 WLM5 WLF5 WLM6 WLF6 WLM7 WLF7 low VSS VSS half
XGATED WLM8 WLF8 WLM9 WLF9 WLM10 WLF10 WLM11 WLF11 WLM12 WLF12 WLM13 WLF13 WLM14 WLF14 WLM15 WLF15 gated VGND VSS half
VAWAKE awake 0 0
XF1 VGND awake VSS footer_share
XF2 VGND awake VSS footer_share
XF3 VGND awake VSS footer_share
XF4 VGND awake VSS footer_share
XF5 VGND awake VSS footer_share
XF6 VGND awake VSS footer_share
XF7 VGND awake VSS footer_share
XF8 VGND awake VSS footer_share
XF9 VGND awake VSS footer_share
XF10 VGND awake VSS footer_share
XF11 VGND awake VSS footer_share
XF12 VGND awake VSS footer_share
XF13 VGND awake VSS footer_share
XF14 VGND awake VSS footer_share
XF15 VGND awake VSS footer_share
XF16 VGND awake VSS footer_share
* checkerboard, as the hold leakage bench sets it by nodesets; uic ignores nodesets
.ic v(xlow.xr0.x0.q)={vdd} v(xlow.xr0.x0.qb)=0 v(xlow.xr0.x1.qb)={vdd} v(xlow.xr0.x1.q)=0 v(xlow.xr0.x2.q)={vdd} v(xlow.xr0.x2.qb)=0 v(xlow.xr0.x3.qb)={vdd} v(xlow.xr0.x3.q)=0
.ic v(xlow.xr0.x4.q)={vdd} v(xlow.xr0.x4.qb)=0 v(xlow.xr0.x5.qb)={vdd} v(xlow.xr0.x5.q)=0 v(xlow.xr0.x6.q)={vdd} v(xlow.xr0.x6.qb)=0 v(xlow.xr0.x7.qb)={vdd} v(xlow.xr0.x7.q)=0
.ic v(xlow.xr0.x8.q)={vdd} v(xlow.xr0.x8.qb)=0 v(xlow.xr0.x9.qb)={vdd} v(xlow.xr0.x9.q)=0 v(xlow.xr0.x10.q)={vdd} v(xlow.xr0.x10.qb)=0 v(xlow.xr0.x11.qb)={vdd} v(xlow.xr0.x11.q)=0
.ic v(xlow.xr0.x12.q)={vdd} v(xlow.xr0.x12.qb)=0 v(xlow.xr0.x13.qb)={vdd} v(xlow.xr0.x13.q)=0 v(xlow.xr0.x14.q)={vdd} v(xlow.xr0.x14.qb)=0 v(xlow.xr0.x15.qb)={vdd} v(xlow.xr0.x15.q)=0
.ic v(xlow.xr1.x0.qb)={vdd} v(xlow.xr1.x0.q)=0 v(xlow.xr1.x1.q)={vdd} v(xlow.xr1.x1.qb)=0 v(xlow.xr1.x2.qb)={vdd} v(xlow.xr1.x2.q)=0 v(xlow.xr1.x3.q)={vdd} v(xlow.xr1.x3.qb)=0
.ic v(xlow.xr1.x4.qb)={vdd} v(xlow.xr1.x4.q)=0 v(xlow.xr1.x5.q)={vdd} v(xlow.xr1.x5.qb)=0 v(xlow.xr1.x6.qb)={vdd} v(xlow.xr1.x6.q)=0 v(xlow.xr1.x7.q)={vdd} v(xlow.xr1.x7.qb)=0
.ic v(xlow.xr1.x8.qb)={vdd} v(xlow.xr1.x8.q)=0 v(xlow.xr1.x9.q)={vdd} v(xlow.xr1.x9.qb)=0 v(xlow.xr1.x10.qb)={vdd} v(xlow.xr1.x10.q)=0 v(xlow.xr1.x11.q)={vdd} v(xlow.xr1.x11.qb)=0
.ic v(xlow.xr1.x12.qb)={vdd} v(xlow.xr1.x12.q)=0 v(xlow.xr1.x13.q)={vdd} v(xlow.xr1.x13.qb)=0 v(xlow.xr1.x14.qb)={vdd} v(xlow.xr1.x14.q)=0 v(xlow.xr1.x15.q)={vdd} v(xlow.xr1.x15.qb)=0
.ic v(xlow.xr2.x0.q)={vdd} v(xlow.xr2.x0.qb)=0 v(xlow.xr2.x1.qb)={vdd} v(xlow.xr2.x1.q)=0 v(xlow.xr2.x2.q)={vdd} v(xlow.xr2.x2.qb)=0 v(xlow.xr2.x3.qb)={vdd} v(xlow.xr2.x3.q)=0
.ic v(xlow.xr2.x4.q)={vdd} v(xlow.xr2.x4.qb)=0 v(xlow.xr2.x5.qb)={vdd} v(xlow.xr2.x5.q)=0 v(xlow.xr2.x6.q)={vdd} v(xlow.xr2.x6.qb)=0 v(xlow.xr2.x7.qb)={vdd} v(xlow.xr2.x7.q)=0
.ic v(xlow.xr2.x8.q)={vdd} v(xlow.xr2.x8.qb)=0 v(xlow.xr2.x9.qb)={vdd} v(xlow.xr2.x9.q)=0 v(xlow.xr2.x10.q)={vdd} v(xlow.xr2.x10.qb)=0 v(xlow.xr2.x11.qb)={vdd} v(xlow.xr2.x11.q)=0
.ic v(xlow.xr2.x12.q)={vdd} v(xlow.xr2.x12.qb)=0 v(xlow.xr2.x13.qb)={vdd} v(xlow.xr2.x13.q)=0 v(xlow.xr2.x14.q)={vdd} v(xlow.xr2.x14.qb)=0 v(xlow.xr2.x15.qb)={vdd} v(xlow.xr2.x15.q)=0
.ic v(xlow.xr3.x0.qb)={vdd} v(xlow.xr3.x0.q)=0 v(xlow.xr3.x1.q)={vdd} v(xlow.xr3.x1.qb)=0 v(xlow.xr3.x2.qb)={vdd} v(xlow.xr3.x2.q)=0 v(xlow.xr3.x3.q)={vdd} v(xlow.xr3.x3.qb)=0
.ic v(xlow.xr3.x4.qb)={vdd} v(xlow.xr3.x4.q)=0 v(xlow.xr3.x5.q)={vdd} v(xlow.xr3.x5.qb)=0 v(xlow.xr3.x6.qb)={vdd} v(xlow.xr3.x6.q)=0 v(xlow.xr3.x7.q)={vdd} v(xlow.xr3.x7.qb)=0
.ic v(xlow.xr3.x8.qb)={vdd} v(xlow.xr3.x8.q)=0 v(xlow.xr3.x9.q)={vdd} v(xlow.xr3.x9.qb)=0 v(xlow.xr3.x10.qb)={vdd} v(xlow.xr3.x10.q)=0 v(xlow.xr3.x11.q)={vdd} v(xlow.xr3.x11.qb)=0
.ic v(xlow.xr3.x12.qb)={vdd} v(xlow.xr3.x12.q)=0 v(xlow.xr3.x13.q)={vdd} v(xlow.xr3.x13.qb)=0 v(xlow.xr3.x14.qb)={vdd} v(xlow.xr3.x14.q)=0 v(xlow.xr3.x15.q)={vdd} v(xlow.xr3.x15.qb)=0
.ic v(xlow.xr4.x0.q)={vdd} v(xlow.xr4.x0.qb)=0 v(xlow.xr4.x1.qb)={vdd} v(xlow.xr4.x1.q)=0 v(xlow.xr4.x2.q)={vdd} v(xlow.xr4.x2.qb)=0 v(xlow.xr4.x3.qb)={vdd} v(xlow.xr4.x3.q)=0
.ic v(xlow.xr4.x4.q)={vdd} v(xlow.xr4.x4.qb)=0 v(xlow.xr4.x5.qb)={vdd} v(xlow.xr4.x5.q)=0 v(xlow.xr4.x6.q)={vdd} v(xlow.xr4.x6.qb)=0 v(xlow.xr4.x7.qb)={vdd} v(xlow.xr4.x7.q)=0
.ic v(xlow.xr4.x8.q)={vdd} v(xlow.xr4.x8.qb)=0 v(xlow.xr4.x9.qb)={vdd} v(xlow.xr4.x9.q)=0 v(xlow.xr4.x10.q)={vdd} v(xlow.xr4.x10.qb)=0 v(xlow.xr4.x11.qb)={vdd} v(xlow.xr4.x11.q)=0
.ic v(xlow.xr4.x12.q)={vdd} v(xlow.xr4.x12.qb)=0 v(xlow.xr4.x13.qb)={vdd} v(xlow.xr4.x13.q)=0 v(xlow.xr4.x14.q)={vdd} v(xlow.xr4.x14.qb)=0 v(xlow.xr4.x15.qb)={vdd} v(xlow.xr4.x15.q)=0
.ic v(xlow.xr5.x0.qb)={vdd} v(xlow.xr5.x0.q)=0 v(xlow.xr5.x1.q)={vdd} v(xlow.xr5.x1.qb)=0 v(xlow.xr5.x2.qb)={vdd} v(xlow.xr5.x2.q)=0 v(xlow.xr5.x3.q)={vdd} v(xlow.xr5.x3.qb)=0
.ic v(xlow.xr5.x4.qb)={vdd} v(xlow.xr5.x4.q)=0 v(xlow.xr5.x5.q)={vdd} v(xlow.xr5.x5.qb)=0 v(xlow.xr5.x6.qb)={vdd} v(xlow.xr5.x6.q)=0 v(xlow.xr5.x7.q)={vdd} v(xlow.xr5.x7.qb)=0
.ic v(xlow.xr5.x8.qb)={vdd} v(xlow.xr5.x8.q)=0 v(xlow.xr5.x9.q)={vdd} v(xlow.xr5.x9.qb)=0 v(xlow.xr5.x10.qb)={vdd} v(xlow.xr5.x10.q)=0 v(xlow.xr5.x11.q)={vdd} v(xlow.xr5.x11.qb)=0
.ic v(xlow.xr5.x12.qb)={vdd} v(xlow.xr5.x12.q)=0 v(xlow.xr5.x13.q)={vdd} v(xlow.xr5.x13.qb)=0 v(xlow.xr5.x14.qb)={vdd} v(xlow.xr5.x14.q)=0 v(xlow.xr5.x15.q)={vdd} v(xlow.xr5.x15.qb)=0
.ic v(xlow.xr6.x0.q)={vdd} v(xlow.xr6.x0.qb)=0 v(xlow.xr6.x1.qb)={vdd} v(xlow.xr6.x1.q)=0 v(xlow.xr6.x2.q)={vdd} v(xlow.xr6.x2.qb)=0 v(xlow.xr6.x3.qb)={vdd} v(xlow.xr6.x3.q)=0
.ic v(xlow.xr6.x4.q)={vdd} v(xlow.xr6.x4.qb)=0 v(xlow.xr6.x5.qb)={vdd} v(xlow.xr6.x5.q)=0 v(xlow.xr6.x6.q)={vdd} v(xlow.xr6.x6.qb)=0 v(xlow.xr6.x7.qb)={vdd} v(xlow.xr6.x7.q)=0
.ic v(xlow.xr6.x8.q)={vdd} v(xlow.xr6.x8.qb)=0 v(xlow.xr6.x9.qb)={vdd} v(xlow.xr6.x9.q)=0 v(xlow.xr6.x10.q)={vdd} v(xlow.xr6.x10.qb)=0 v(xlow.xr6.x11.qb)={vdd} v(xlow.xr6.x11.q)=0
.ic v(xlow.xr6.x12.q)={vdd} v(xlow.xr6.x12.qb)=0 v(xlow.xr6.x13.qb)={vdd} v(xlow.xr6.x13.q)=0 v(xlow.xr6.x14.q)={vdd} v(xlow.xr6.x14.qb)=0 v(xlow.xr6.x15.qb)={vdd} v(xlow.xr6.x15.q)=0
.ic v(xlow.xr7.x0.qb)={vdd} v(xlow.xr7.x0.q)=0 v(xlow.xr7.x1.q)={vdd} v(xlow.xr7.x1.qb)=0 v(xlow.xr7.x2.qb)={vdd} v(xlow.xr7.x2.q)=0 v(xlow.xr7.x3.q)={vdd} v(xlow.xr7.x3.qb)=0
.ic v(xlow.xr7.x4.qb)={vdd} v(xlow.xr7.x4.q)=0 v(xlow.xr7.x5.q)={vdd} v(xlow.xr7.x5.qb)=0 v(xlow.xr7.x6.qb)={vdd} v(xlow.xr7.x6.q)=0 v(xlow.xr7.x7.q)={vdd} v(xlow.xr7.x7.qb)=0
.ic v(xlow.xr7.x8.qb)={vdd} v(xlow.xr7.x8.q)=0 v(xlow.xr7.x9.q)={vdd} v(xlow.xr7.x9.qb)=0 v(xlow.xr7.x10.qb)={vdd} v(xlow.xr7.x10.q)=0 v(xlow.xr7.x11.q)={vdd} v(xlow.xr7.x11.qb)=0
.ic v(xlow.xr7.x12.qb)={vdd} v(xlow.xr7.x12.q)=0 v(xlow.xr7.x13.q)={vdd} v(xlow.xr7.x13.qb)=0 v(xlow.xr7.x14.qb)={vdd} v(xlow.xr7.x14.q)=0 v(xlow.xr7.x15.q)={vdd} v(xlow.xr7.x15.qb)=0
.ic v(xgated.xr0.x0.q)={vdd} v(xgated.xr0.x0.qb)=0 v(xgated.xr0.x1.qb)={vdd} v(xgated.xr0.x1.q)=0 v(xgated.xr0.x2.q)={vdd} v(xgated.xr0.x2.qb)=0 v(xgated.xr0.x3.qb)={vdd} v(xgated.xr0.x3.q)=0
.ic v(xgated.xr0.x4.q)={vdd} v(xgated.xr0.x4.qb)=0 v(xgated.xr0.x5.qb)={vdd} v(xgated.xr0.x5.q)=0 v(xgated.xr0.x6.q)={vdd} v(xgated.xr0.x6.qb)=0 v(xgated.xr0.x7.qb)={vdd} v(xgated.xr0.x7.q)=0
.ic v(xgated.xr0.x8.q)={vdd} v(xgated.xr0.x8.qb)=0 v(xgated.xr0.x9.qb)={vdd} v(xgated.xr0.x9.q)=0 v(xgated.xr0.x10.q)={vdd} v(xgated.xr0.x10.qb)=0 v(xgated.xr0.x11.qb)={vdd} v(xgated.xr0.x11.q)=0
.ic v(xgated.xr0.x12.q)={vdd} v(xgated.xr0.x12.qb)=0 v(xgated.xr0.x13.qb)={vdd} v(xgated.xr0.x13.q)=0 v(xgated.xr0.x14.q)={vdd} v(xgated.xr0.x14.qb)=0 v(xgated.xr0.x15.qb)={vdd} v(xgated.xr0.x15.q)=0
.ic v(xgated.xr1.x0.qb)={vdd} v(xgated.xr1.x0.q)=0 v(xgated.xr1.x1.q)={vdd} v(xgated.xr1.x1.qb)=0 v(xgated.xr1.x2.qb)={vdd} v(xgated.xr1.x2.q)=0 v(xgated.xr1.x3.q)={vdd} v(xgated.xr1.x3.qb)=0
.ic v(xgated.xr1.x4.qb)={vdd} v(xgated.xr1.x4.q)=0 v(xgated.xr1.x5.q)={vdd} v(xgated.xr1.x5.qb)=0 v(xgated.xr1.x6.qb)={vdd} v(xgated.xr1.x6.q)=0 v(xgated.xr1.x7.q)={vdd} v(xgated.xr1.x7.qb)=0
.ic v(xgated.xr1.x8.qb)={vdd} v(xgated.xr1.x8.q)=0 v(xgated.xr1.x9.q)={vdd} v(xgated.xr1.x9.qb)=0 v(xgated.xr1.x10.qb)={vdd} v(xgated.xr1.x10.q)=0 v(xgated.xr1.x11.q)={vdd} v(xgated.xr1.x11.qb)=0
.ic v(xgated.xr1.x12.qb)={vdd} v(xgated.xr1.x12.q)=0 v(xgated.xr1.x13.q)={vdd} v(xgated.xr1.x13.qb)=0 v(xgated.xr1.x14.qb)={vdd} v(xgated.xr1.x14.q)=0 v(xgated.xr1.x15.q)={vdd} v(xgated.xr1.x15.qb)=0
.ic v(xgated.xr2.x0.q)={vdd} v(xgated.xr2.x0.qb)=0 v(xgated.xr2.x1.qb)={vdd} v(xgated.xr2.x1.q)=0 v(xgated.xr2.x2.q)={vdd} v(xgated.xr2.x2.qb)=0 v(xgated.xr2.x3.qb)={vdd} v(xgated.xr2.x3.q)=0
.ic v(xgated.xr2.x4.q)={vdd} v(xgated.xr2.x4.qb)=0 v(xgated.xr2.x5.qb)={vdd} v(xgated.xr2.x5.q)=0 v(xgated.xr2.x6.q)={vdd} v(xgated.xr2.x6.qb)=0 v(xgated.xr2.x7.qb)={vdd} v(xgated.xr2.x7.q)=0
.ic v(xgated.xr2.x8.q)={vdd} v(xgated.xr2.x8.qb)=0 v(xgated.xr2.x9.qb)={vdd} v(xgated.xr2.x9.q)=0 v(xgated.xr2.x10.q)={vdd} v(xgated.xr2.x10.qb)=0 v(xgated.xr2.x11.qb)={vdd} v(xgated.xr2.x11.q)=0
.ic v(xgated.xr2.x12.q)={vdd} v(xgated.xr2.x12.qb)=0 v(xgated.xr2.x13.qb)={vdd} v(xgated.xr2.x13.q)=0 v(xgated.xr2.x14.q)={vdd} v(xgated.xr2.x14.qb)=0 v(xgated.xr2.x15.qb)={vdd} v(xgated.xr2.x15.q)=0
.ic v(xgated.xr3.x0.qb)={vdd} v(xgated.xr3.x0.q)=0 v(xgated.xr3.x1.q)={vdd} v(xgated.xr3.x1.qb)=0 v(xgated.xr3.x2.qb)={vdd} v(xgated.xr3.x2.q)=0 v(xgated.xr3.x3.q)={vdd} v(xgated.xr3.x3.qb)=0
.ic v(xgated.xr3.x4.qb)={vdd} v(xgated.xr3.x4.q)=0 v(xgated.xr3.x5.q)={vdd} v(xgated.xr3.x5.qb)=0 v(xgated.xr3.x6.qb)={vdd} v(xgated.xr3.x6.q)=0 v(xgated.xr3.x7.q)={vdd} v(xgated.xr3.x7.qb)=0
.ic v(xgated.xr3.x8.qb)={vdd} v(xgated.xr3.x8.q)=0 v(xgated.xr3.x9.q)={vdd} v(xgated.xr3.x9.qb)=0 v(xgated.xr3.x10.qb)={vdd} v(xgated.xr3.x10.q)=0 v(xgated.xr3.x11.q)={vdd} v(xgated.xr3.x11.qb)=0
.ic v(xgated.xr3.x12.qb)={vdd} v(xgated.xr3.x12.q)=0 v(xgated.xr3.x13.q)={vdd} v(xgated.xr3.x13.qb)=0 v(xgated.xr3.x14.qb)={vdd} v(xgated.xr3.x14.q)=0 v(xgated.xr3.x15.q)={vdd} v(xgated.xr3.x15.qb)=0
.ic v(xgated.xr4.x0.q)={vdd} v(xgated.xr4.x0.qb)=0 v(xgated.xr4.x1.qb)={vdd} v(xgated.xr4.x1.q)=0 v(xgated.xr4.x2.q)={vdd} v(xgated.xr4.x2.qb)=0 v(xgated.xr4.x3.qb)={vdd} v(xgated.xr4.x3.q)=0
.ic v(xgated.xr4.x4.q)={vdd} v(xgated.xr4.x4.qb)=0 v(xgated.xr4.x5.qb)={vdd} v(xgated.xr4.x5.q)=0 v(xgated.xr4.x6.q)={vdd} v(xgated.xr4.x6.qb)=0 v(xgated.xr4.x7.qb)={vdd} v(xgated.xr4.x7.q)=0
.ic v(xgated.xr4.x8.q)={vdd} v(xgated.xr4.x8.qb)=0 v(xgated.xr4.x9.qb)={vdd} v(xgated.xr4.x9.q)=0 v(xgated.xr4.x10.q)={vdd} v(xgated.xr4.x10.qb)=0 v(xgated.xr4.x11.qb)={vdd} v(xgated.xr4.x11.q)=0
.ic v(xgated.xr4.x12.q)={vdd} v(xgated.xr4.x12.qb)=0 v(xgated.xr4.x13.qb)={vdd} v(xgated.xr4.x13.q)=0 v(xgated.xr4.x14.q)={vdd} v(xgated.xr4.x14.qb)=0 v(xgated.xr4.x15.qb)={vdd} v(xgated.xr4.x15.q)=0
.ic v(xgated.xr5.x0.qb)={vdd} v(xgated.xr5.x0.q)=0 v(xgated.xr5.x1.q)={vdd} v(xgated.xr5.x1.qb)=0 v(xgated.xr5.x2.qb)={vdd} v(xgated.xr5.x2.q)=0 v(xgated.xr5.x3.q)={vdd} v(xgated.xr5.x3.qb)=0
.ic v(xgated.xr5.x4.qb)={vdd} v(xgated.xr5.x4.q)=0 v(xgated.xr5.x5.q)={vdd} v(xgated.xr5.x5.qb)=0 v(xgated.xr5.x6.qb)={vdd} v(xgated.xr5.x6.q)=0 v(xgated.xr5.x7.q)={vdd} v(xgated.xr5.x7.qb)=0
.ic v(xgated.xr5.x8.qb)={vdd} v(xgated.xr5.x8.q)=0 v(xgated.xr5.x9.q)={vdd} v(xgated.xr5.x9.qb)=0 v(xgated.xr5.x10.qb)={vdd} v(xgated.xr5.x10.q)=0 v(xgated.xr5.x11.q)={vdd} v(xgated.xr5.x11.qb)=0
.ic v(xgated.xr5.x12.qb)={vdd} v(xgated.xr5.x12.q)=0 v(xgated.xr5.x13.q)={vdd} v(xgated.xr5.x13.qb)=0 v(xgated.xr5.x14.qb)={vdd} v(xgated.xr5.x14.q)=0 v(xgated.xr5.x15.q)={vdd} v(xgated.xr5.x15.qb)=0
.ic v(xgated.xr6.x0.q)={vdd} v(xgated.xr6.x0.qb)=0 v(xgated.xr6.x1.qb)={vdd} v(xgated.xr6.x1.q)=0 v(xgated.xr6.x2.q)={vdd} v(xgated.xr6.x2.qb)=0 v(xgated.xr6.x3.qb)={vdd} v(xgated.xr6.x3.q)=0
.ic v(xgated.xr6.x4.q)={vdd} v(xgated.xr6.x4.qb)=0 v(xgated.xr6.x5.qb)={vdd} v(xgated.xr6.x5.q)=0 v(xgated.xr6.x6.q)={vdd} v(xgated.xr6.x6.qb)=0 v(xgated.xr6.x7.qb)={vdd} v(xgated.xr6.x7.q)=0
.ic v(xgated.xr6.x8.q)={vdd} v(xgated.xr6.x8.qb)=0 v(xgated.xr6.x9.qb)={vdd} v(xgated.xr6.x9.q)=0 v(xgated.xr6.x10.q)={vdd} v(xgated.xr6.x10.qb)=0 v(xgated.xr6.x11.qb)={vdd} v(xgated.xr6.x11.q)=0
.ic v(xgated.xr6.x12.q)={vdd} v(xgated.xr6.x12.qb)=0 v(xgated.xr6.x13.qb)={vdd} v(xgated.xr6.x13.q)=0 v(xgated.xr6.x14.q)={vdd} v(xgated.xr6.x14.qb)=0 v(xgated.xr6.x15.qb)={vdd} v(xgated.xr6.x15.q)=0
.ic v(xgated.xr7.x0.qb)={vdd} v(xgated.xr7.x0.q)=0 v(xgated.xr7.x1.q)={vdd} v(xgated.xr7.x1.qb)=0 v(xgated.xr7.x2.qb)={vdd} v(xgated.xr7.x2.q)=0 v(xgated.xr7.x3.q)={vdd} v(xgated.xr7.x3.qb)=0
.ic v(xgated.xr7.x4.qb)={vdd} v(xgated.xr7.x4.q)=0 v(xgated.xr7.x5.q)={vdd} v(xgated.xr7.x5.qb)=0 v(xgated.xr7.x6.qb)={vdd} v(xgated.xr7.x6.q)=0 v(xgated.xr7.x7.q)={vdd} v(xgated.xr7.x7.qb)=0
.ic v(xgated.xr7.x8.qb)={vdd} v(xgated.xr7.x8.q)=0 v(xgated.xr7.x9.q)={vdd} v(xgated.xr7.x9.qb)=0 v(xgated.xr7.x10.qb)={vdd} v(xgated.xr7.x10.q)=0 v(xgated.xr7.x11.q)={vdd} v(xgated.xr7.x11.qb)=0
.ic v(xgated.xr7.x12.qb)={vdd} v(xgated.xr7.x12.q)=0 v(xgated.xr7.x13.q)={vdd} v(xgated.xr7.x13.qb)=0 v(xgated.xr7.x14.qb)={vdd} v(xgated.xr7.x14.q)=0 v(xgated.xr7.x15.q)={vdd} v(xgated.xr7.x15.qb)=0

* n-well of each half to the substrate, as in the hold leakage bench
.param nwell_area=2.29 nwell_perimeter=2.49
XWELL_LOW VSS low sky130_fd_pr__model__parasitic__diode_pd2nw area={128 * nwell_area} perim={128 * nwell_perimeter}
XWELL_GATED VSS gated sky130_fd_pr__model__parasitic__diode_pd2nw area={128 * nwell_area} perim={128 * nwell_perimeter}

* precharge and mux legs of the 16 columns, on bitlines of their own that only they load, since the
* array's bitlines are held at its supplies; even columns selected by A0 low, as in the macro
XPRE0 BL0 BLB0 PRE_B_M vdd_precharge precharge
XMUX0 BL0 BLB0 DL0 DLB0 SEL_B_M SEL_M vdd_precharge VSS mux_leg
XPRE1 BL1 BLB1 PRE_B_M vdd_precharge precharge
XMUX1 BL1 BLB1 DL0 DLB0 SEL_M SEL_B_M vdd_precharge VSS mux_leg
XPRE2 BL2 BLB2 PRE_B_M vdd_precharge precharge
XMUX2 BL2 BLB2 DL1 DLB1 SEL_B_M SEL_M vdd_precharge VSS mux_leg
XPRE3 BL3 BLB3 PRE_B_M vdd_precharge precharge
XMUX3 BL3 BLB3 DL1 DLB1 SEL_M SEL_B_M vdd_precharge VSS mux_leg
XPRE4 BL4 BLB4 PRE_B_M vdd_precharge precharge
XMUX4 BL4 BLB4 DL2 DLB2 SEL_B_M SEL_M vdd_precharge VSS mux_leg
XPRE5 BL5 BLB5 PRE_B_M vdd_precharge precharge
XMUX5 BL5 BLB5 DL2 DLB2 SEL_M SEL_B_M vdd_precharge VSS mux_leg
XPRE6 BL6 BLB6 PRE_B_M vdd_precharge precharge
XMUX6 BL6 BLB6 DL3 DLB3 SEL_B_M SEL_M vdd_precharge VSS mux_leg
XPRE7 BL7 BLB7 PRE_B_M vdd_precharge precharge
XMUX7 BL7 BLB7 DL3 DLB3 SEL_M SEL_B_M vdd_precharge VSS mux_leg
XPRE8 BL8 BLB8 PRE_B_F vdd_precharge precharge
XMUX8 BL8 BLB8 DL4 DLB4 SEL_B_F SEL_F vdd_precharge VSS mux_leg
XPRE9 BL9 BLB9 PRE_B_F vdd_precharge precharge
XMUX9 BL9 BLB9 DL4 DLB4 SEL_F SEL_B_F vdd_precharge VSS mux_leg
XPRE10 BL10 BLB10 PRE_B_F vdd_precharge precharge
XMUX10 BL10 BLB10 DL5 DLB5 SEL_B_F SEL_F vdd_precharge VSS mux_leg
XPRE11 BL11 BLB11 PRE_B_F vdd_precharge precharge
XMUX11 BL11 BLB11 DL5 DLB5 SEL_F SEL_B_F vdd_precharge VSS mux_leg
XPRE12 BL12 BLB12 PRE_B_F vdd_precharge precharge
XMUX12 BL12 BLB12 DL6 DLB6 SEL_B_F SEL_F vdd_precharge VSS mux_leg
XPRE13 BL13 BLB13 PRE_B_F vdd_precharge precharge
XMUX13 BL13 BLB13 DL6 DLB6 SEL_F SEL_B_F vdd_precharge VSS mux_leg
XPRE14 BL14 BLB14 PRE_B_F vdd_precharge precharge
XMUX14 BL14 BLB14 DL7 DLB7 SEL_B_F SEL_F vdd_precharge VSS mux_leg
XPRE15 BL15 BLB15 PRE_B_F vdd_precharge precharge
XMUX15 BL15 BLB15 DL7 DLB7 SEL_F SEL_B_F vdd_precharge VSS mux_leg

* write drivers
XWD0 DRW0 WDEN_M DL0 DLB0 vdd_write VSS write_driver
XWD1 DRW1 WDEN_M DL1 DLB1 vdd_write VSS write_driver
XWD2 DRW2 WDEN_M DL2 DLB2 vdd_write VSS write_driver
XWD3 DRW3 WDEN_M DL3 DLB3 vdd_write VSS write_driver
XWD4 DRW4 WDEN DL4 DLB4 vdd_write VSS write_driver
XWD5 DRW5 WDEN DL5 DLB5 vdd_write VSS write_driver
XWD6 DRW6 WDEN DL6 DLB6 vdd_write VSS write_driver
XWD7 DRW7 WDEN DL7 DLB7 vdd_write VSS write_driver

* sense amplifiers, output latches and Q drivers, the latches at 0x55
XSA0 DL0 DLB0 SAE_M Q0 vdd_amplifiers VSS sense_amp
XSA1 DL1 DLB1 SAE_M Q1 vdd_amplifiers VSS sense_amp
XSA2 DL2 DLB2 SAE_M Q2 vdd_amplifiers VSS sense_amp
XSA3 DL3 DLB3 SAE_M Q3 vdd_amplifiers VSS sense_amp
XSA4 DL4 DLB4 SAE_F Q4 vdd_amplifiers VSS sense_amp
XSA5 DL5 DLB5 SAE_F Q5 vdd_amplifiers VSS sense_amp
XSA6 DL6 DLB6 SAE_F Q6 vdd_amplifiers VSS sense_amp
XSA7 DL7 DLB7 SAE_F Q7 vdd_amplifiers VSS sense_amp
.ic v(xsa0.lat)={vdd} v(xsa0.latb)=0
.ic v(xsa1.lat)=0 v(xsa1.latb)={vdd}
.ic v(xsa2.lat)={vdd} v(xsa2.latb)=0
.ic v(xsa3.lat)=0 v(xsa3.latb)={vdd}
.ic v(xsa4.lat)={vdd} v(xsa4.latb)=0
.ic v(xsa5.lat)=0 v(xsa5.latb)={vdd}
.ic v(xsa6.lat)={vdd} v(xsa6.latb)=0
.ic v(xsa7.lat)=0 v(xsa7.latb)={vdd}

.control
set wr_vecnames
set wr_singlescale
option numdgt=7

* gmin far below the picoamperes of a block at ss_cold, as in the hold leakage bench. abstol 1e-15
* gave the same block currents within 0.1% as 1e-17 at tt in a third of the iterations. Gear
* integration, because the trapezoidal rule left the supply currents ringing by 100 uA from one
* time point to the next long after the clock edges.
option gmin=1e-18 abstol=1e-15 itl1=2000 method=gear

* 10 s, as VGND takes about 4 s to settle at ss_cold. The largest step is 50 ms, since ngspice's
* smallest step is 1e-11 of it and the power-up and the clock edges need steps below a picosecond.
tran 2.5 10 0 50m uic
meas tran i_low avg i(VLOW) from=5 to=10
meas tran i_gated avg i(VGATED) from=5 to=10
meas tran i_decoder avg i(VDEC) from=5 to=10
meas tran i_drivers avg i(VDRV) from=5 to=10
meas tran i_write avg i(VWRITE) from=5 to=10
meas tran i_amplifiers avg i(VAMP) from=5 to=10
meas tran i_precharge avg i(VPRE) from=5 to=10
meas tran i_controller avg i(VDD) from=5 to=10
meas tran e_low avg i(VLOW) from=7.5 to=10
meas tran e_gated avg i(VGATED) from=7.5 to=10
meas tran e_decoder avg i(VDEC) from=7.5 to=10
meas tran e_drivers avg i(VDRV) from=7.5 to=10
meas tran e_write avg i(VWRITE) from=7.5 to=10
meas tran e_amplifiers avg i(VAMP) from=7.5 to=10
meas tran e_precharge avg i(VPRE) from=7.5 to=10
meas tran e_controller avg i(VDD) from=7.5 to=10

* highest wordline in the sleep entry, after the power-up's first nanosecond
let wordline_peak = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran peak_middle max v(wlm$row) from=1n to=10
  meas tran peak_far max v(wlf$row) from=1n to=10
  if peak_middle > wordline_peak
    let wordline_peak = peak_middle
  end
  if peak_far > wordline_peak
    let wordline_peak = peak_far
  end
end
let supply = v(low)[0]
let gmin = 1e-18
print supply gmin wordline_peak i_low i_gated i_decoder i_drivers i_write i_amplifiers i_precharge i_controller > standby_currents.txt
print e_low e_gated e_decoder e_drivers e_write e_amplifiers e_precharge e_controller > standby_late.txt

* every node at the start and at 2.5 s steps after it
linearize
wrdata standby_states.txt all
rusage all
.endc
.end
