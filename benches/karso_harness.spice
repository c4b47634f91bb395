* pins driven and loaded by kit cells, from the SRC_ sources of a stimulus include
* renamed copies of the kit cells, with junction areas: signoff swaps a cell of a kit name for the kit netlist, which has none
.include ../build/kit/bench_cells.spice

VDD VDD 0 {vdd}
VIO VIO 0 {vdd}
VSS VSS 0 0

* input buffers, clock by a stronger one
XPIN_CLK SRC_CLK VSS VSS VIO VIO CLK bench_hd_buf_4
XPIN_RST_N SRC_RST_N VSS VSS VIO VIO RST_N bench_hd_buf_2
XPIN_CE SRC_CE VSS VSS VIO VIO CE bench_hd_buf_2
XPIN_WE SRC_WE VSS VSS VIO VIO WE bench_hd_buf_2
XPIN_SLEEP SRC_SLEEP VSS VSS VIO VIO SLEEP bench_hd_buf_2
XPIN_A0 SRC_A0 VSS VSS VIO VIO A0 bench_hd_buf_2
XPIN_A1 SRC_A1 VSS VSS VIO VIO A1 bench_hd_buf_2
XPIN_A2 SRC_A2 VSS VSS VIO VIO A2 bench_hd_buf_2
XPIN_A3 SRC_A3 VSS VSS VIO VIO A3 bench_hd_buf_2
XPIN_A4 SRC_A4 VSS VSS VIO VIO A4 bench_hd_buf_2
XPIN_D0 SRC_D0 VSS VSS VIO VIO D0 bench_hd_buf_2
XPIN_D1 SRC_D1 VSS VSS VIO VIO D1 bench_hd_buf_2
XPIN_D2 SRC_D2 VSS VSS VIO VIO D2 bench_hd_buf_2
XPIN_D3 SRC_D3 VSS VSS VIO VIO D3 bench_hd_buf_2
XPIN_D4 SRC_D4 VSS VSS VIO VIO D4 bench_hd_buf_2
XPIN_D5 SRC_D5 VSS VSS VIO VIO D5 bench_hd_buf_2
XPIN_D6 SRC_D6 VSS VSS VIO VIO D6 bench_hd_buf_2
XPIN_D7 SRC_D7 VSS VSS VIO VIO D7 bench_hd_buf_2

* each output loaded by a kit gate
XLOAD0 Q0 VSS VSS VIO VIO QL0 bench_hd_inv_2
XLOAD1 Q1 VSS VSS VIO VIO QL1 bench_hd_inv_2
XLOAD2 Q2 VSS VSS VIO VIO QL2 bench_hd_inv_2
XLOAD3 Q3 VSS VSS VIO VIO QL3 bench_hd_inv_2
XLOAD4 Q4 VSS VSS VIO VIO QL4 bench_hd_inv_2
XLOAD5 Q5 VSS VSS VIO VIO QL5 bench_hd_inv_2
XLOAD6 Q6 VSS VSS VIO VIO QL6 bench_hd_inv_2
XLOAD7 Q7 VSS VSS VIO VIO QL7 bench_hd_inv_2

