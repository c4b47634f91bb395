* pins of the macro driven and loaded by kit cells
* the stimulus include gives the SRC_ sources

VDD VDD 0 {vdd}
VIO VIO 0 {vdd}
VSS VSS 0 0

* input buffers, clock by a stronger one
XPIN_CLK SRC_CLK VSS VSS VIO VIO CLK sky130_fd_sc_hd__buf_4
XPIN_RST_N SRC_RST_N VSS VSS VIO VIO RST_N sky130_fd_sc_hd__buf_2
XPIN_CE SRC_CE VSS VSS VIO VIO CE sky130_fd_sc_hd__buf_2
XPIN_WE SRC_WE VSS VSS VIO VIO WE sky130_fd_sc_hd__buf_2
XPIN_SLEEP SRC_SLEEP VSS VSS VIO VIO SLEEP sky130_fd_sc_hd__buf_2
XPIN_A0 SRC_A0 VSS VSS VIO VIO A0 sky130_fd_sc_hd__buf_2
XPIN_A1 SRC_A1 VSS VSS VIO VIO A1 sky130_fd_sc_hd__buf_2
XPIN_A2 SRC_A2 VSS VSS VIO VIO A2 sky130_fd_sc_hd__buf_2
XPIN_A3 SRC_A3 VSS VSS VIO VIO A3 sky130_fd_sc_hd__buf_2
XPIN_A4 SRC_A4 VSS VSS VIO VIO A4 sky130_fd_sc_hd__buf_2
XPIN_D0 SRC_D0 VSS VSS VIO VIO D0 sky130_fd_sc_hd__buf_2
XPIN_D1 SRC_D1 VSS VSS VIO VIO D1 sky130_fd_sc_hd__buf_2
XPIN_D2 SRC_D2 VSS VSS VIO VIO D2 sky130_fd_sc_hd__buf_2
XPIN_D3 SRC_D3 VSS VSS VIO VIO D3 sky130_fd_sc_hd__buf_2
XPIN_D4 SRC_D4 VSS VSS VIO VIO D4 sky130_fd_sc_hd__buf_2
XPIN_D5 SRC_D5 VSS VSS VIO VIO D5 sky130_fd_sc_hd__buf_2
XPIN_D6 SRC_D6 VSS VSS VIO VIO D6 sky130_fd_sc_hd__buf_2
XPIN_D7 SRC_D7 VSS VSS VIO VIO D7 sky130_fd_sc_hd__buf_2

* macro
XK CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso

* each output loaded by a kit gate
XLOAD0 Q0 VSS VSS VIO VIO QL0 sky130_fd_sc_hd__inv_2
XLOAD1 Q1 VSS VSS VIO VIO QL1 sky130_fd_sc_hd__inv_2
XLOAD2 Q2 VSS VSS VIO VIO QL2 sky130_fd_sc_hd__inv_2
XLOAD3 Q3 VSS VSS VIO VIO QL3 sky130_fd_sc_hd__inv_2
XLOAD4 Q4 VSS VSS VIO VIO QL4 sky130_fd_sc_hd__inv_2
XLOAD5 Q5 VSS VSS VIO VIO QL5 sky130_fd_sc_hd__inv_2
XLOAD6 Q6 VSS VSS VIO VIO QL6 sky130_fd_sc_hd__inv_2
XLOAD7 Q7 VSS VSS VIO VIO QL7 sky130_fd_sc_hd__inv_2

* power-up state of the cells, so the operating point holds no cell at its metastable point
.ic v(xk.xc0.xb0.q)=0 v(xk.xc0.xb0.qb)={vdd}
.ic v(xk.xc0.xb1.q)=0 v(xk.xc0.xb1.qb)={vdd}
.ic v(xk.xc0.xb2.q)=0 v(xk.xc0.xb2.qb)={vdd}
.ic v(xk.xc0.xb3.q)=0 v(xk.xc0.xb3.qb)={vdd}
.ic v(xk.xc0.xb4.q)=0 v(xk.xc0.xb4.qb)={vdd}
.ic v(xk.xc0.xb5.q)=0 v(xk.xc0.xb5.qb)={vdd}
.ic v(xk.xc0.xb6.q)=0 v(xk.xc0.xb6.qb)={vdd}
.ic v(xk.xc0.xb7.q)=0 v(xk.xc0.xb7.qb)={vdd}
.ic v(xk.xc0.xb8.q)=0 v(xk.xc0.xb8.qb)={vdd}
.ic v(xk.xc0.xb9.q)=0 v(xk.xc0.xb9.qb)={vdd}
.ic v(xk.xc0.xb10.q)=0 v(xk.xc0.xb10.qb)={vdd}
.ic v(xk.xc0.xb11.q)=0 v(xk.xc0.xb11.qb)={vdd}
.ic v(xk.xc0.xb12.q)=0 v(xk.xc0.xb12.qb)={vdd}
.ic v(xk.xc0.xb13.q)=0 v(xk.xc0.xb13.qb)={vdd}
.ic v(xk.xc0.xb14.q)=0 v(xk.xc0.xb14.qb)={vdd}
.ic v(xk.xc0.xb15.q)=0 v(xk.xc0.xb15.qb)={vdd}
.ic v(xk.xc1.xb0.q)=0 v(xk.xc1.xb0.qb)={vdd}
.ic v(xk.xc1.xb1.q)=0 v(xk.xc1.xb1.qb)={vdd}
.ic v(xk.xc1.xb2.q)=0 v(xk.xc1.xb2.qb)={vdd}
.ic v(xk.xc1.xb3.q)=0 v(xk.xc1.xb3.qb)={vdd}
.ic v(xk.xc1.xb4.q)=0 v(xk.xc1.xb4.qb)={vdd}
.ic v(xk.xc1.xb5.q)=0 v(xk.xc1.xb5.qb)={vdd}
.ic v(xk.xc1.xb6.q)=0 v(xk.xc1.xb6.qb)={vdd}
.ic v(xk.xc1.xb7.q)=0 v(xk.xc1.xb7.qb)={vdd}
.ic v(xk.xc1.xb8.q)=0 v(xk.xc1.xb8.qb)={vdd}
.ic v(xk.xc1.xb9.q)=0 v(xk.xc1.xb9.qb)={vdd}
.ic v(xk.xc1.xb10.q)=0 v(xk.xc1.xb10.qb)={vdd}
.ic v(xk.xc1.xb11.q)=0 v(xk.xc1.xb11.qb)={vdd}
.ic v(xk.xc1.xb12.q)=0 v(xk.xc1.xb12.qb)={vdd}
.ic v(xk.xc1.xb13.q)=0 v(xk.xc1.xb13.qb)={vdd}
.ic v(xk.xc1.xb14.q)=0 v(xk.xc1.xb14.qb)={vdd}
.ic v(xk.xc1.xb15.q)=0 v(xk.xc1.xb15.qb)={vdd}
.ic v(xk.xc2.xb0.q)=0 v(xk.xc2.xb0.qb)={vdd}
.ic v(xk.xc2.xb1.q)=0 v(xk.xc2.xb1.qb)={vdd}
.ic v(xk.xc2.xb2.q)=0 v(xk.xc2.xb2.qb)={vdd}
.ic v(xk.xc2.xb3.q)=0 v(xk.xc2.xb3.qb)={vdd}
.ic v(xk.xc2.xb4.q)=0 v(xk.xc2.xb4.qb)={vdd}
.ic v(xk.xc2.xb5.q)=0 v(xk.xc2.xb5.qb)={vdd}
.ic v(xk.xc2.xb6.q)=0 v(xk.xc2.xb6.qb)={vdd}
.ic v(xk.xc2.xb7.q)=0 v(xk.xc2.xb7.qb)={vdd}
.ic v(xk.xc2.xb8.q)=0 v(xk.xc2.xb8.qb)={vdd}
.ic v(xk.xc2.xb9.q)=0 v(xk.xc2.xb9.qb)={vdd}
.ic v(xk.xc2.xb10.q)=0 v(xk.xc2.xb10.qb)={vdd}
.ic v(xk.xc2.xb11.q)=0 v(xk.xc2.xb11.qb)={vdd}
.ic v(xk.xc2.xb12.q)=0 v(xk.xc2.xb12.qb)={vdd}
.ic v(xk.xc2.xb13.q)=0 v(xk.xc2.xb13.qb)={vdd}
.ic v(xk.xc2.xb14.q)=0 v(xk.xc2.xb14.qb)={vdd}
.ic v(xk.xc2.xb15.q)=0 v(xk.xc2.xb15.qb)={vdd}
.ic v(xk.xc3.xb0.q)=0 v(xk.xc3.xb0.qb)={vdd}
.ic v(xk.xc3.xb1.q)=0 v(xk.xc3.xb1.qb)={vdd}
.ic v(xk.xc3.xb2.q)=0 v(xk.xc3.xb2.qb)={vdd}
.ic v(xk.xc3.xb3.q)=0 v(xk.xc3.xb3.qb)={vdd}
.ic v(xk.xc3.xb4.q)=0 v(xk.xc3.xb4.qb)={vdd}
.ic v(xk.xc3.xb5.q)=0 v(xk.xc3.xb5.qb)={vdd}
.ic v(xk.xc3.xb6.q)=0 v(xk.xc3.xb6.qb)={vdd}
.ic v(xk.xc3.xb7.q)=0 v(xk.xc3.xb7.qb)={vdd}
.ic v(xk.xc3.xb8.q)=0 v(xk.xc3.xb8.qb)={vdd}
.ic v(xk.xc3.xb9.q)=0 v(xk.xc3.xb9.qb)={vdd}
.ic v(xk.xc3.xb10.q)=0 v(xk.xc3.xb10.qb)={vdd}
.ic v(xk.xc3.xb11.q)=0 v(xk.xc3.xb11.qb)={vdd}
.ic v(xk.xc3.xb12.q)=0 v(xk.xc3.xb12.qb)={vdd}
.ic v(xk.xc3.xb13.q)=0 v(xk.xc3.xb13.qb)={vdd}
.ic v(xk.xc3.xb14.q)=0 v(xk.xc3.xb14.qb)={vdd}
.ic v(xk.xc3.xb15.q)=0 v(xk.xc3.xb15.qb)={vdd}
.ic v(xk.xc4.xb0.q)=0 v(xk.xc4.xb0.qb)={vdd}
.ic v(xk.xc4.xb1.q)=0 v(xk.xc4.xb1.qb)={vdd}
.ic v(xk.xc4.xb2.q)=0 v(xk.xc4.xb2.qb)={vdd}
.ic v(xk.xc4.xb3.q)=0 v(xk.xc4.xb3.qb)={vdd}
.ic v(xk.xc4.xb4.q)=0 v(xk.xc4.xb4.qb)={vdd}
.ic v(xk.xc4.xb5.q)=0 v(xk.xc4.xb5.qb)={vdd}
.ic v(xk.xc4.xb6.q)=0 v(xk.xc4.xb6.qb)={vdd}
.ic v(xk.xc4.xb7.q)=0 v(xk.xc4.xb7.qb)={vdd}
.ic v(xk.xc4.xb8.q)=0 v(xk.xc4.xb8.qb)={vdd}
.ic v(xk.xc4.xb9.q)=0 v(xk.xc4.xb9.qb)={vdd}
.ic v(xk.xc4.xb10.q)=0 v(xk.xc4.xb10.qb)={vdd}
.ic v(xk.xc4.xb11.q)=0 v(xk.xc4.xb11.qb)={vdd}
.ic v(xk.xc4.xb12.q)=0 v(xk.xc4.xb12.qb)={vdd}
.ic v(xk.xc4.xb13.q)=0 v(xk.xc4.xb13.qb)={vdd}
.ic v(xk.xc4.xb14.q)=0 v(xk.xc4.xb14.qb)={vdd}
.ic v(xk.xc4.xb15.q)=0 v(xk.xc4.xb15.qb)={vdd}
.ic v(xk.xc5.xb0.q)=0 v(xk.xc5.xb0.qb)={vdd}
.ic v(xk.xc5.xb1.q)=0 v(xk.xc5.xb1.qb)={vdd}
.ic v(xk.xc5.xb2.q)=0 v(xk.xc5.xb2.qb)={vdd}
.ic v(xk.xc5.xb3.q)=0 v(xk.xc5.xb3.qb)={vdd}
.ic v(xk.xc5.xb4.q)=0 v(xk.xc5.xb4.qb)={vdd}
.ic v(xk.xc5.xb5.q)=0 v(xk.xc5.xb5.qb)={vdd}
.ic v(xk.xc5.xb6.q)=0 v(xk.xc5.xb6.qb)={vdd}
.ic v(xk.xc5.xb7.q)=0 v(xk.xc5.xb7.qb)={vdd}
.ic v(xk.xc5.xb8.q)=0 v(xk.xc5.xb8.qb)={vdd}
.ic v(xk.xc5.xb9.q)=0 v(xk.xc5.xb9.qb)={vdd}
.ic v(xk.xc5.xb10.q)=0 v(xk.xc5.xb10.qb)={vdd}
.ic v(xk.xc5.xb11.q)=0 v(xk.xc5.xb11.qb)={vdd}
.ic v(xk.xc5.xb12.q)=0 v(xk.xc5.xb12.qb)={vdd}
.ic v(xk.xc5.xb13.q)=0 v(xk.xc5.xb13.qb)={vdd}
.ic v(xk.xc5.xb14.q)=0 v(xk.xc5.xb14.qb)={vdd}
.ic v(xk.xc5.xb15.q)=0 v(xk.xc5.xb15.qb)={vdd}
.ic v(xk.xc6.xb0.q)=0 v(xk.xc6.xb0.qb)={vdd}
.ic v(xk.xc6.xb1.q)=0 v(xk.xc6.xb1.qb)={vdd}
.ic v(xk.xc6.xb2.q)=0 v(xk.xc6.xb2.qb)={vdd}
.ic v(xk.xc6.xb3.q)=0 v(xk.xc6.xb3.qb)={vdd}
.ic v(xk.xc6.xb4.q)=0 v(xk.xc6.xb4.qb)={vdd}
.ic v(xk.xc6.xb5.q)=0 v(xk.xc6.xb5.qb)={vdd}
.ic v(xk.xc6.xb6.q)=0 v(xk.xc6.xb6.qb)={vdd}
.ic v(xk.xc6.xb7.q)=0 v(xk.xc6.xb7.qb)={vdd}
.ic v(xk.xc6.xb8.q)=0 v(xk.xc6.xb8.qb)={vdd}
.ic v(xk.xc6.xb9.q)=0 v(xk.xc6.xb9.qb)={vdd}
.ic v(xk.xc6.xb10.q)=0 v(xk.xc6.xb10.qb)={vdd}
.ic v(xk.xc6.xb11.q)=0 v(xk.xc6.xb11.qb)={vdd}
.ic v(xk.xc6.xb12.q)=0 v(xk.xc6.xb12.qb)={vdd}
.ic v(xk.xc6.xb13.q)=0 v(xk.xc6.xb13.qb)={vdd}
.ic v(xk.xc6.xb14.q)=0 v(xk.xc6.xb14.qb)={vdd}
.ic v(xk.xc6.xb15.q)=0 v(xk.xc6.xb15.qb)={vdd}
.ic v(xk.xc7.xb0.q)=0 v(xk.xc7.xb0.qb)={vdd}
.ic v(xk.xc7.xb1.q)=0 v(xk.xc7.xb1.qb)={vdd}
.ic v(xk.xc7.xb2.q)=0 v(xk.xc7.xb2.qb)={vdd}
.ic v(xk.xc7.xb3.q)=0 v(xk.xc7.xb3.qb)={vdd}
.ic v(xk.xc7.xb4.q)=0 v(xk.xc7.xb4.qb)={vdd}
.ic v(xk.xc7.xb5.q)=0 v(xk.xc7.xb5.qb)={vdd}
.ic v(xk.xc7.xb6.q)=0 v(xk.xc7.xb6.qb)={vdd}
.ic v(xk.xc7.xb7.q)=0 v(xk.xc7.xb7.qb)={vdd}
.ic v(xk.xc7.xb8.q)=0 v(xk.xc7.xb8.qb)={vdd}
.ic v(xk.xc7.xb9.q)=0 v(xk.xc7.xb9.qb)={vdd}
.ic v(xk.xc7.xb10.q)=0 v(xk.xc7.xb10.qb)={vdd}
.ic v(xk.xc7.xb11.q)=0 v(xk.xc7.xb11.qb)={vdd}
.ic v(xk.xc7.xb12.q)=0 v(xk.xc7.xb12.qb)={vdd}
.ic v(xk.xc7.xb13.q)=0 v(xk.xc7.xb13.qb)={vdd}
.ic v(xk.xc7.xb14.q)=0 v(xk.xc7.xb14.qb)={vdd}
.ic v(xk.xc7.xb15.q)=0 v(xk.xc7.xb15.qb)={vdd}
.ic v(xk.xc8.xb0.q)=0 v(xk.xc8.xb0.qb)={vdd}
.ic v(xk.xc8.xb1.q)=0 v(xk.xc8.xb1.qb)={vdd}
.ic v(xk.xc8.xb2.q)=0 v(xk.xc8.xb2.qb)={vdd}
.ic v(xk.xc8.xb3.q)=0 v(xk.xc8.xb3.qb)={vdd}
.ic v(xk.xc8.xb4.q)=0 v(xk.xc8.xb4.qb)={vdd}
.ic v(xk.xc8.xb5.q)=0 v(xk.xc8.xb5.qb)={vdd}
.ic v(xk.xc8.xb6.q)=0 v(xk.xc8.xb6.qb)={vdd}
.ic v(xk.xc8.xb7.q)=0 v(xk.xc8.xb7.qb)={vdd}
.ic v(xk.xc8.xb8.q)=0 v(xk.xc8.xb8.qb)={vdd}
.ic v(xk.xc8.xb9.q)=0 v(xk.xc8.xb9.qb)={vdd}
.ic v(xk.xc8.xb10.q)=0 v(xk.xc8.xb10.qb)={vdd}
.ic v(xk.xc8.xb11.q)=0 v(xk.xc8.xb11.qb)={vdd}
.ic v(xk.xc8.xb12.q)=0 v(xk.xc8.xb12.qb)={vdd}
.ic v(xk.xc8.xb13.q)=0 v(xk.xc8.xb13.qb)={vdd}
.ic v(xk.xc8.xb14.q)=0 v(xk.xc8.xb14.qb)={vdd}
.ic v(xk.xc8.xb15.q)=0 v(xk.xc8.xb15.qb)={vdd}
.ic v(xk.xc9.xb0.q)=0 v(xk.xc9.xb0.qb)={vdd}
.ic v(xk.xc9.xb1.q)=0 v(xk.xc9.xb1.qb)={vdd}
.ic v(xk.xc9.xb2.q)=0 v(xk.xc9.xb2.qb)={vdd}
.ic v(xk.xc9.xb3.q)=0 v(xk.xc9.xb3.qb)={vdd}
.ic v(xk.xc9.xb4.q)=0 v(xk.xc9.xb4.qb)={vdd}
.ic v(xk.xc9.xb5.q)=0 v(xk.xc9.xb5.qb)={vdd}
.ic v(xk.xc9.xb6.q)=0 v(xk.xc9.xb6.qb)={vdd}
.ic v(xk.xc9.xb7.q)=0 v(xk.xc9.xb7.qb)={vdd}
.ic v(xk.xc9.xb8.q)=0 v(xk.xc9.xb8.qb)={vdd}
.ic v(xk.xc9.xb9.q)=0 v(xk.xc9.xb9.qb)={vdd}
.ic v(xk.xc9.xb10.q)=0 v(xk.xc9.xb10.qb)={vdd}
.ic v(xk.xc9.xb11.q)=0 v(xk.xc9.xb11.qb)={vdd}
.ic v(xk.xc9.xb12.q)=0 v(xk.xc9.xb12.qb)={vdd}
.ic v(xk.xc9.xb13.q)=0 v(xk.xc9.xb13.qb)={vdd}
.ic v(xk.xc9.xb14.q)=0 v(xk.xc9.xb14.qb)={vdd}
.ic v(xk.xc9.xb15.q)=0 v(xk.xc9.xb15.qb)={vdd}
.ic v(xk.xc10.xb0.q)=0 v(xk.xc10.xb0.qb)={vdd}
.ic v(xk.xc10.xb1.q)=0 v(xk.xc10.xb1.qb)={vdd}
.ic v(xk.xc10.xb2.q)=0 v(xk.xc10.xb2.qb)={vdd}
.ic v(xk.xc10.xb3.q)=0 v(xk.xc10.xb3.qb)={vdd}
.ic v(xk.xc10.xb4.q)=0 v(xk.xc10.xb4.qb)={vdd}
.ic v(xk.xc10.xb5.q)=0 v(xk.xc10.xb5.qb)={vdd}
.ic v(xk.xc10.xb6.q)=0 v(xk.xc10.xb6.qb)={vdd}
.ic v(xk.xc10.xb7.q)=0 v(xk.xc10.xb7.qb)={vdd}
.ic v(xk.xc10.xb8.q)=0 v(xk.xc10.xb8.qb)={vdd}
.ic v(xk.xc10.xb9.q)=0 v(xk.xc10.xb9.qb)={vdd}
.ic v(xk.xc10.xb10.q)=0 v(xk.xc10.xb10.qb)={vdd}
.ic v(xk.xc10.xb11.q)=0 v(xk.xc10.xb11.qb)={vdd}
.ic v(xk.xc10.xb12.q)=0 v(xk.xc10.xb12.qb)={vdd}
.ic v(xk.xc10.xb13.q)=0 v(xk.xc10.xb13.qb)={vdd}
.ic v(xk.xc10.xb14.q)=0 v(xk.xc10.xb14.qb)={vdd}
.ic v(xk.xc10.xb15.q)=0 v(xk.xc10.xb15.qb)={vdd}
.ic v(xk.xc11.xb0.q)=0 v(xk.xc11.xb0.qb)={vdd}
.ic v(xk.xc11.xb1.q)=0 v(xk.xc11.xb1.qb)={vdd}
.ic v(xk.xc11.xb2.q)=0 v(xk.xc11.xb2.qb)={vdd}
.ic v(xk.xc11.xb3.q)=0 v(xk.xc11.xb3.qb)={vdd}
.ic v(xk.xc11.xb4.q)=0 v(xk.xc11.xb4.qb)={vdd}
.ic v(xk.xc11.xb5.q)=0 v(xk.xc11.xb5.qb)={vdd}
.ic v(xk.xc11.xb6.q)=0 v(xk.xc11.xb6.qb)={vdd}
.ic v(xk.xc11.xb7.q)=0 v(xk.xc11.xb7.qb)={vdd}
.ic v(xk.xc11.xb8.q)=0 v(xk.xc11.xb8.qb)={vdd}
.ic v(xk.xc11.xb9.q)=0 v(xk.xc11.xb9.qb)={vdd}
.ic v(xk.xc11.xb10.q)=0 v(xk.xc11.xb10.qb)={vdd}
.ic v(xk.xc11.xb11.q)=0 v(xk.xc11.xb11.qb)={vdd}
.ic v(xk.xc11.xb12.q)=0 v(xk.xc11.xb12.qb)={vdd}
.ic v(xk.xc11.xb13.q)=0 v(xk.xc11.xb13.qb)={vdd}
.ic v(xk.xc11.xb14.q)=0 v(xk.xc11.xb14.qb)={vdd}
.ic v(xk.xc11.xb15.q)=0 v(xk.xc11.xb15.qb)={vdd}
.ic v(xk.xc12.xb0.q)=0 v(xk.xc12.xb0.qb)={vdd}
.ic v(xk.xc12.xb1.q)=0 v(xk.xc12.xb1.qb)={vdd}
.ic v(xk.xc12.xb2.q)=0 v(xk.xc12.xb2.qb)={vdd}
.ic v(xk.xc12.xb3.q)=0 v(xk.xc12.xb3.qb)={vdd}
.ic v(xk.xc12.xb4.q)=0 v(xk.xc12.xb4.qb)={vdd}
.ic v(xk.xc12.xb5.q)=0 v(xk.xc12.xb5.qb)={vdd}
.ic v(xk.xc12.xb6.q)=0 v(xk.xc12.xb6.qb)={vdd}
.ic v(xk.xc12.xb7.q)=0 v(xk.xc12.xb7.qb)={vdd}
.ic v(xk.xc12.xb8.q)=0 v(xk.xc12.xb8.qb)={vdd}
.ic v(xk.xc12.xb9.q)=0 v(xk.xc12.xb9.qb)={vdd}
.ic v(xk.xc12.xb10.q)=0 v(xk.xc12.xb10.qb)={vdd}
.ic v(xk.xc12.xb11.q)=0 v(xk.xc12.xb11.qb)={vdd}
.ic v(xk.xc12.xb12.q)=0 v(xk.xc12.xb12.qb)={vdd}
.ic v(xk.xc12.xb13.q)=0 v(xk.xc12.xb13.qb)={vdd}
.ic v(xk.xc12.xb14.q)=0 v(xk.xc12.xb14.qb)={vdd}
.ic v(xk.xc12.xb15.q)=0 v(xk.xc12.xb15.qb)={vdd}
.ic v(xk.xc13.xb0.q)=0 v(xk.xc13.xb0.qb)={vdd}
.ic v(xk.xc13.xb1.q)=0 v(xk.xc13.xb1.qb)={vdd}
.ic v(xk.xc13.xb2.q)=0 v(xk.xc13.xb2.qb)={vdd}
.ic v(xk.xc13.xb3.q)=0 v(xk.xc13.xb3.qb)={vdd}
.ic v(xk.xc13.xb4.q)=0 v(xk.xc13.xb4.qb)={vdd}
.ic v(xk.xc13.xb5.q)=0 v(xk.xc13.xb5.qb)={vdd}
.ic v(xk.xc13.xb6.q)=0 v(xk.xc13.xb6.qb)={vdd}
.ic v(xk.xc13.xb7.q)=0 v(xk.xc13.xb7.qb)={vdd}
.ic v(xk.xc13.xb8.q)=0 v(xk.xc13.xb8.qb)={vdd}
.ic v(xk.xc13.xb9.q)=0 v(xk.xc13.xb9.qb)={vdd}
.ic v(xk.xc13.xb10.q)=0 v(xk.xc13.xb10.qb)={vdd}
.ic v(xk.xc13.xb11.q)=0 v(xk.xc13.xb11.qb)={vdd}
.ic v(xk.xc13.xb12.q)=0 v(xk.xc13.xb12.qb)={vdd}
.ic v(xk.xc13.xb13.q)=0 v(xk.xc13.xb13.qb)={vdd}
.ic v(xk.xc13.xb14.q)=0 v(xk.xc13.xb14.qb)={vdd}
.ic v(xk.xc13.xb15.q)=0 v(xk.xc13.xb15.qb)={vdd}
.ic v(xk.xc14.xb0.q)=0 v(xk.xc14.xb0.qb)={vdd}
.ic v(xk.xc14.xb1.q)=0 v(xk.xc14.xb1.qb)={vdd}
.ic v(xk.xc14.xb2.q)=0 v(xk.xc14.xb2.qb)={vdd}
.ic v(xk.xc14.xb3.q)=0 v(xk.xc14.xb3.qb)={vdd}
.ic v(xk.xc14.xb4.q)=0 v(xk.xc14.xb4.qb)={vdd}
.ic v(xk.xc14.xb5.q)=0 v(xk.xc14.xb5.qb)={vdd}
.ic v(xk.xc14.xb6.q)=0 v(xk.xc14.xb6.qb)={vdd}
.ic v(xk.xc14.xb7.q)=0 v(xk.xc14.xb7.qb)={vdd}
.ic v(xk.xc14.xb8.q)=0 v(xk.xc14.xb8.qb)={vdd}
.ic v(xk.xc14.xb9.q)=0 v(xk.xc14.xb9.qb)={vdd}
.ic v(xk.xc14.xb10.q)=0 v(xk.xc14.xb10.qb)={vdd}
.ic v(xk.xc14.xb11.q)=0 v(xk.xc14.xb11.qb)={vdd}
.ic v(xk.xc14.xb12.q)=0 v(xk.xc14.xb12.qb)={vdd}
.ic v(xk.xc14.xb13.q)=0 v(xk.xc14.xb13.qb)={vdd}
.ic v(xk.xc14.xb14.q)=0 v(xk.xc14.xb14.qb)={vdd}
.ic v(xk.xc14.xb15.q)=0 v(xk.xc14.xb15.qb)={vdd}
.ic v(xk.xc15.xb0.q)=0 v(xk.xc15.xb0.qb)={vdd}
.ic v(xk.xc15.xb1.q)=0 v(xk.xc15.xb1.qb)={vdd}
.ic v(xk.xc15.xb2.q)=0 v(xk.xc15.xb2.qb)={vdd}
.ic v(xk.xc15.xb3.q)=0 v(xk.xc15.xb3.qb)={vdd}
.ic v(xk.xc15.xb4.q)=0 v(xk.xc15.xb4.qb)={vdd}
.ic v(xk.xc15.xb5.q)=0 v(xk.xc15.xb5.qb)={vdd}
.ic v(xk.xc15.xb6.q)=0 v(xk.xc15.xb6.qb)={vdd}
.ic v(xk.xc15.xb7.q)=0 v(xk.xc15.xb7.qb)={vdd}
.ic v(xk.xc15.xb8.q)=0 v(xk.xc15.xb8.qb)={vdd}
.ic v(xk.xc15.xb9.q)=0 v(xk.xc15.xb9.qb)={vdd}
.ic v(xk.xc15.xb10.q)=0 v(xk.xc15.xb10.qb)={vdd}
.ic v(xk.xc15.xb11.q)=0 v(xk.xc15.xb11.qb)={vdd}
.ic v(xk.xc15.xb12.q)=0 v(xk.xc15.xb12.qb)={vdd}
.ic v(xk.xc15.xb13.q)=0 v(xk.xc15.xb13.qb)={vdd}
.ic v(xk.xc15.xb14.q)=0 v(xk.xc15.xb14.qb)={vdd}
.ic v(xk.xc15.xb15.q)=0 v(xk.xc15.xb15.qb)={vdd}
