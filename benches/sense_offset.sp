KARSO sense_offset, input-referred offset of the sense amplifier on its bit pair
.include ../cells/bitcell.spice
.include ../cells/footer_share.spice
.include ../cells/precharge.spice
.include ../cells/mux_leg.spice
.include ../cells/wire_pi3.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.include ../build/kit/bench_cells.spice

.param wire_r=1 wire_c=1 split=0 previous=0
.option reltol=1e-3

VDD VDD 0 {vdd}
VSS VSS 0 0

* selected column at the end of bitline development: wordlines low, precharge off, footer on
XB0 BLF BLBF VSS VDD VSS VSS bitcell
XB1 BLF BLBF VSS VDD VSS VSS bitcell
XB2 BLF BLBF VSS VDD VSS VSS bitcell
XB3 BLF BLBF VSS VDD VSS VSS bitcell
XB4 BLF BLBF VSS VDD VSS VSS bitcell
XB5 BLF BLBF VSS VDD VSS VSS bitcell
XB6 BLF BLBF VSS VDD VSS VSS bitcell
XB7 BLF BLBF VSS VDD VSS VSS bitcell
XB8 BLM BLBM VSS VDD VGND VSS bitcell
XB9 BLM BLBM VSS VDD VGND VSS bitcell
XB10 BLM BLBM VSS VDD VGND VSS bitcell
XB11 BLM BLBM VSS VDD VGND VSS bitcell
XB12 BLM BLBM VSS VDD VGND VSS bitcell
XB13 BLM BLBM VSS VDD VGND VSS bitcell
XB14 BLM BLBM VSS VDD VGND VSS bitcell
XB15 BLM BLBM VSS VDD VGND VSS bitcell
XWBL1 BLP BLM VSS wire_pi3 r=12.8 c=2.6f
XWBL2 BLM BLF VSS wire_pi3 r=12.8 c=2.6f
XWBLB1 BLBP BLBM VSS wire_pi3 r=12.8 c=2.6f
XWBLB2 BLBM BLBF VSS wire_pi3 r=12.8 c=2.6f
XPRE BLP BLBP VDD VDD precharge
XMUX BLP BLBP DL DLB VDD VSS VDD VSS mux_leg
XFOOT VGND VDD VSS footer_share

* the other column of the pair, its mux leg off, and the write driver off
XPEER VDD VDD DL DLB VSS VDD VDD VSS mux_leg
XWD VSS VSS DL DLB VDD VSS write_driver

* sense enable from a kit buffer over the macro-wide wire, q into a kit gate
VSRC_SAE SRC_SAE 0 PWL(0 0 0.2n 0 0.3n {vdd})
XSAE SRC_SAE VSS VSS VDD VDD SAE_DRV bench_hd_buf_1
XWSAE SAE_DRV SAE VSS wire_pi3 r=34 c=7f
XSA DL DLB SAE Q VDD VSS sense_amp
XLOAD Q VSS VSS VDD VDD QL bench_hd_inv_2

* the split is left on the bitline capacitance: the side that reads low sits below VDD and the
* other stays precharged. The output latch starts from the previous read, so that a latch state that
* loads the two sides unequally shows as a difference between the two thresholds.
.ic v(dl)={vdd - 0.5*(abs(split) - split)} v(dlb)={vdd - 0.5*(abs(split) + split)}
.ic v(xsa.lat)={vdd*previous} v(xsa.latb)={vdd*(1-previous)}

* unselected cells in alternate states
.ic v(xb0.q)={vdd*0} v(xb0.qb)={vdd*1}
.ic v(xb1.q)={vdd*1} v(xb1.qb)={vdd*0}
.ic v(xb2.q)={vdd*0} v(xb2.qb)={vdd*1}
.ic v(xb3.q)={vdd*1} v(xb3.qb)={vdd*0}
.ic v(xb4.q)={vdd*0} v(xb4.qb)={vdd*1}
.ic v(xb5.q)={vdd*1} v(xb5.qb)={vdd*0}
.ic v(xb6.q)={vdd*0} v(xb6.qb)={vdd*1}
.ic v(xb7.q)={vdd*1} v(xb7.qb)={vdd*0}
.ic v(xb8.q)={vdd*0} v(xb8.qb)={vdd*1}
.ic v(xb9.q)={vdd*1} v(xb9.qb)={vdd*0}
.ic v(xb10.q)={vdd*0} v(xb10.qb)={vdd*1}
.ic v(xb11.q)={vdd*1} v(xb11.qb)={vdd*0}
.ic v(xb12.q)={vdd*0} v(xb12.qb)={vdd*1}
.ic v(xb13.q)={vdd*1} v(xb13.qb)={vdd*0}
.ic v(xb14.q)={vdd*0} v(xb14.qb)={vdd*1}
.ic v(xb15.q)={vdd*1} v(xb15.qb)={vdd*0}

.save v(vdd) v(dl) v(dlb) v(sae) v(q) v(xsa.outl) v(xsa.outr)

* bisection on the split after a read of 0 and after a read of 1, each trial a fresh operating
* point with this run's mismatch. State is kept in shell variables, since every tran opens a new plot.
* The decision is the sign of the latch at the end, which near the threshold can take longer than
* the run to reach Q.
.control
set range = 0.1
foreach previous 0 1
  alterparam previous = $previous
  set low = -$range
  set high = $range
  set split_low = 9
  set split_high = 9
  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam split = $middle
    reset
    tran 2p 1.5n 0 10p
    let half = v(vdd)[0] / 2
    let difference = v(dl) - v(dlb)
    meas tran split_sae find difference when v(sae)=$&half rise=1
    let last = length(v(q)) - 1
    let reads_one = v(xsa.outr)[last] gt v(xsa.outl)[last]
    if reads_one
      set high = $middle
      set split_high = "$&split_sae"
    else
      set low = $middle
      set split_low = "$&split_sae"
    end
  end

  * taken on the split measured at SAE rather than the one set, so kickback and leakage count;
  * a threshold outside the range is given as the range, which fails the row
  if $split_low gt 1
    let threshold_mv = -1000 * $range
  else
    if $split_high gt 1
      let threshold_mv = 1000 * $range
    else
      let threshold_mv = 500 * ($split_low + $split_high)
    end
  end
  if $previous eq 0
    echo "offset_after0_mv = $&threshold_mv"
  else
    echo "offset_after1_mv = $&threshold_mv"
  end
end
.endc
