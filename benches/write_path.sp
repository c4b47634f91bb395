KARSO write_path, gated cell of the far column flipped
.include ../cells/karso.spice
.include path_array.spice
.include karso_harness.spice
.include stim/write_path.spice

XK CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso_path
.param wire_r=1 wire_c=1
.option klu bypass=1

* only the measured nodes, so eight runs at once fit in memory
.save v(vdd) v(q7) v(xk.xcore.wlf15) v(xk.xcore.xarray.xc14.xb15_q) v(xk.xcore.xarray.xc14.xb15_qb)
.save v(xk.xcore.xper.wden) v(xk.xcore.xper.drw7) v(xk.xcore.xarray.sel_f) v(xk.xcore.xarray.sel_b_f) v(xk.xcore.xarray.pre_b_f)

* slot 2 writes 1 into word 30 (row 15, far column of bit 7), after a write of 0 to word 31 in the other column
.control
run
let half = v(vdd)[0] / 2
let cell = v(xk.xcore.xarray.xc14.xb15_q) - v(xk.xcore.xarray.xc14.xb15_qb)
meas tran wl_w when v(xk.xcore.wlf15)=$&half rise=1 td=49n
meas tran flip_w when cell=0 rise=1 td=49n

* select, data and enable at the write driver
meas tran wden_w when v(xk.xcore.xper.wden)=$&half rise=1 td=49n
meas tran dr7_w when v(xk.xcore.xper.drw7)=$&half rise=1 td=49n
meas tran sel_w when v(xk.xcore.xarray.sel_f)=$&half fall=1 td=49n
meas tran selb_w when v(xk.xcore.xarray.sel_b_f)=$&half rise=1 td=49n

* end of the write at rising edge 1: the wordline must be down before precharge and equalise turn on
let low = 0.1 * v(vdd)[0]
meas tran wl_end when v(xk.xcore.wlf15)=$&low fall=1 td=54n
meas tran pre_end when v(xk.xcore.xarray.pre_b_f)=$&half fall=1 td=54n

* word 30 read back in slot 3
meas tran q7_read find v(q7) at=89n

let write_ns = 1e9 * (flip_w - wl_w)
let select = 0.5 * (sel_w + selb_w + abs(sel_w - selb_w))
let settled = 0.5 * (select + dr7_w + abs(select - dr7_w))
let wden_margin_ns = 1e9 * (wden_w - settled)
let precharge_margin_ns = 1e9 * (pre_end - wl_end)
let write_ok = q7_read gt half
print write_ns wden_margin_ns precharge_margin_ns write_ok
.endc
