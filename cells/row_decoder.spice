* row decoder, nand predecode and nor rows with wordline drivers
.subckt row_decoder A1 A2 A3 A4 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XI1 A1 A1B VDD VSS row_decoder_inv
XI2 A2 A2B VDD VSS row_decoder_inv
XI3 A3 A3B VDD VSS row_decoder_inv
XI4 A4 A4B VDD VSS row_decoder_inv

* predecode, active low
XPL0 A1B A2B PLB0 VDD VSS row_decoder_nand2
XPL1 A1 A2B PLB1 VDD VSS row_decoder_nand2
XPL2 A1B A2 PLB2 VDD VSS row_decoder_nand2
XPL3 A1 A2 PLB3 VDD VSS row_decoder_nand2
XPH0 A3B A4B PHB0 VDD VSS row_decoder_nand2
XPH1 A3 A4B PHB1 VDD VSS row_decoder_nand2
XPH2 A3B A4 PHB2 VDD VSS row_decoder_nand2
XPH3 A3 A4 PHB3 VDD VSS row_decoder_nand2

* enable, one inverter for all 16 rows
* nfet off in sleep, at 0.18 um
XNE WLENB WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58
* pfet widened for the rows' larger enable gates
XPE WLENB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* rows
XROW0 PLB0 PHB0 WLENB WL0 VDD VSS row_decoder_row
XROW1 PLB1 PHB0 WLENB WL1 VDD VSS row_decoder_row
XROW2 PLB2 PHB0 WLENB WL2 VDD VSS row_decoder_row
XROW3 PLB3 PHB0 WLENB WL3 VDD VSS row_decoder_row
XROW4 PLB0 PHB1 WLENB WL4 VDD VSS row_decoder_row
XROW5 PLB1 PHB1 WLENB WL5 VDD VSS row_decoder_row
XROW6 PLB2 PHB1 WLENB WL6 VDD VSS row_decoder_row
XROW7 PLB3 PHB1 WLENB WL7 VDD VSS row_decoder_row
XROW8 PLB0 PHB2 WLENB WL8 VDD VSS row_decoder_row
XROW9 PLB1 PHB2 WLENB WL9 VDD VSS row_decoder_row
XROW10 PLB2 PHB2 WLENB WL10 VDD VSS row_decoder_row
XROW11 PLB3 PHB2 WLENB WL11 VDD VSS row_decoder_row
XROW12 PLB0 PHB3 WLENB WL12 VDD VSS row_decoder_row
XROW13 PLB1 PHB3 WLENB WL13 VDD VSS row_decoder_row
XROW14 PLB2 PHB3 WLENB WL14 VDD VSS row_decoder_row
XROW15 PLB3 PHB3 WLENB WL15 VDD VSS row_decoder_row

.subckt row_decoder_inv A Y VDD VSS
* either device off in sleep, so an hvt pfet and an nfet at 0.18 um
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

.subckt row_decoder_nand2 A B Y VDD VSS

* each output drives four row nors
* nfets at 0.18 um, off in sleep on three outputs of four
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=2.3
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=2.3 ps=2.58
* hvt pfets, both off in sleep on the selected output
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

.subckt row_decoder_row PLB PHB ENB WL VDD VSS

* nor3, the row fires only with both predecodes and the enable low
XN1 SEL PLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 SEL PHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 SEL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* three hvt pfets in series, off in sleep, widened to keep the rising edge near the nmos fall
XP1 M1 PLB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.2 ad=0.3 as=0.58 pd=4.3 ps=4.58
XP2 M2 PHB M1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.2 ad=0.3 as=0.3 pd=4.3 ps=4.3
* enable pfet, the only one off in the last row addressed
XP3 SEL ENB M2 VDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.2 ad=0.87 as=0.45 pd=6.58 ps=6.3

* wordline driver, fanout near 4 into 32 access gates and the wire
* nfet off in sleep, at 0.18 um
XD1N SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet widened for the larger pull-up gate
XD1P SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XD2N WL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up off in sleep with the wordline low, hvt at 0.2 um
XD2P WL SELB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
.ends
