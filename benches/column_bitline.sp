KARSO column_bitline, one column read from an ungated row and from a gated row
.include ../cells/column.spice
.include ../cells/write_driver.spice

.param vdd=1.8 wire_r=1 wire_c=1
VDD VDD 0 {vdd}
VSS VSS 0 0

XCOL WL0 WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL_IDLE WL15
+ PRE_B SEL SEL_B DL DLB SAE Q AWAKE VGND VDD VSS column

* controls through kit buffers, 100 ps edges at the sources
* row 0 is read from 2.2 ns, row 15 from 6.2 ns, each with precharge released 0.2 ns before
VSRC_WL0 SRC_WL0 0 PWL(0 0 2.2n 0 2.3n {vdd} 3.6n {vdd} 3.7n 0)
VSRC_WL15 SRC_WL15 0 PWL(0 0 6.2n 0 6.3n {vdd} 7.6n {vdd} 7.7n 0)
VSRC_PRE_B SRC_PRE_B 0 PWL(0 0 2n 0 2.1n {vdd} 3.8n {vdd} 3.9n 0 6n 0 6.1n {vdd})
VSRC_SAE SRC_SAE 0 PWL(0 0 3.2n 0 3.3n {vdd} 3.6n {vdd} 3.7n 0 7.2n 0 7.3n {vdd})
VSRC_SEL SRC_SEL 0 {vdd}
VSRC_SEL_B SRC_SEL_B 0 0
VSRC_AWAKE SRC_AWAKE 0 {vdd}
VSRC_IDLE SRC_IDLE 0 0

XBUF_WL0 SRC_WL0 VSS VSS VDD VDD WL0 sky130_fd_sc_hd__buf_4
XBUF_WL15 SRC_WL15 VSS VSS VDD VDD WL15 sky130_fd_sc_hd__buf_4
XBUF_PRE_B SRC_PRE_B VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__buf_4
XBUF_SAE SRC_SAE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_4
XBUF_SEL SRC_SEL VSS VSS VDD VDD SEL sky130_fd_sc_hd__buf_4
XBUF_SEL_B SRC_SEL_B VSS VSS VDD VDD SEL_B sky130_fd_sc_hd__buf_4
XBUF_AWAKE SRC_AWAKE VSS VSS VDD VDD AWAKE sky130_fd_sc_hd__buf_4

* the fourteen idle wordlines held low by one buffer
XBUF_IDLE SRC_IDLE VSS VSS VDD VDD WL_IDLE sky130_fd_sc_hd__buf_4

* loads: a disabled write driver on the data lines, a kit gate on Q
XWD VSS VSS DL DLB VDD VSS write_driver
XLOAD Q VSS VSS VDD VDD QL sky130_fd_sc_hd__inv_2

* rows 0 and 15 hold 0, every other row 1, so the idle cells leak against the read
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd} v(xcol.xb15.q)=0 v(xcol.xb15.qb)={vdd}
.ic v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0 v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0
.ic v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0 v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0
.ic v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0 v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0
.ic v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0 v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0
.ic v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0 v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0
.ic v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0 v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0
.ic v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0 v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0

.save v(vdd) v(wl0) v(wl15) v(vgnd) v(dl) v(dlb) v(xcol.bl) v(xcol.blb)
* the split reaches 100 mV within tens of ps, so the step is held to 2 ps
.tran 2p 8.5n 0 2p

* bitline development: wordline at 50% to a 100 mV split, ungated row 0 then gated row 15
.control
run
let split = v(xcol.blb) - v(xcol.bl)
let half = v(vdd)[0] / 2
meas tran wl_u when v(wl0)=$&half rise=1
meas tran split_u when split=0.1 rise=1 td=2n
meas tran wl_g when v(wl15)=$&half rise=1
meas tran split_g when split=0.1 rise=1 td=6n
meas tran vgnd_g max v(vgnd) from=6.2n to=7.2n
let ungated_ps = 1e12 * (split_u - wl_u)
let gated_ps = 1e12 * (split_g - wl_g)
let bitline_ratio = gated_ps / ungated_ps
let vgnd_mv = 1e3 * vgnd_g
print ungated_ps gated_ps bitline_ratio vgnd_mv
.endc
.end
