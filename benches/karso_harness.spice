* pins driven and loaded by kit cells, from the SRC_ sources of a stimulus include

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

* each output loaded by a kit gate
XLOAD0 Q0 VSS VSS VIO VIO QL0 sky130_fd_sc_hd__inv_2
XLOAD1 Q1 VSS VSS VIO VIO QL1 sky130_fd_sc_hd__inv_2
XLOAD2 Q2 VSS VSS VIO VIO QL2 sky130_fd_sc_hd__inv_2
XLOAD3 Q3 VSS VSS VIO VIO QL3 sky130_fd_sc_hd__inv_2
XLOAD4 Q4 VSS VSS VIO VIO QL4 sky130_fd_sc_hd__inv_2
XLOAD5 Q5 VSS VSS VIO VIO QL5 sky130_fd_sc_hd__inv_2
XLOAD6 Q6 VSS VSS VIO VIO QL6 sky130_fd_sc_hd__inv_2
XLOAD7 Q7 VSS VSS VIO VIO QL7 sky130_fd_sc_hd__inv_2

