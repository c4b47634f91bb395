* latch-type voltage sense amplifier with output latch and Q driver
.subckt sense_amp DL DLB SAE Q VDD VSS

* junction areas from the drawn column, written by layout/column.py --update

* tail, 0.18 um long because TAIL sits near VDD in sleep. w is one finger's width and m the drawn
* fingers, since the kit's models are binned by finger width: one device of the whole 3.6 um falls in
* a wider bin that leaks about seven times as much at fs_hot.
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 m=3 ad=0.286 as=0.286 pd=2.07667 ps=2.07667

* input pair at 4/0.3, whose gates load DL and DLB on every access; 8/0.3 cost 8 uW of average power
XIL SL DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.87 pd=4.58 ps=6.87
XIR SR DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.58 as=0.87 pd=4.58 ps=6.87

* cross-coupled latch at 2/0.3, longer than minimum since its mismatch sets most of the untrimmed offset
XNL OUTL OUTR SL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.29 as=0.58 pd=2.58 ps=5.16
XNR OUTR OUTL SR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.29 as=0.58 pd=2.58 ps=5.16
XPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.29 as=0.435 pd=2.58 ps=3.87
XPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.29 as=0.435 pd=2.58 ps=3.87

* reset high while SAE is low, inner nodes too so no charge is left from the last read
XRL OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.224 pd=1.98 ps=1.98
XRR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.224 pd=1.98 ps=1.98
XRSL SL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83
XRSR SR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83

* inverters ahead of the output latch, so both sides of the amplifier see the same load whatever
* state the output latch holds. A latch gate on OUTL and OUTR shifts the offset toward the last read.
* Both pfets are off with VDD across them in sleep, so they are hvt at 0.18 um and 1.5 um wide.
XOL1 OL OUTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83
XOL2 OL OUTL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.18 ad=0.5025 as=0.285 pd=3.67 ps=1.88
XOR1 OR OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83
XOR2 OR OUTR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.18 ad=0.5025 as=0.285 pd=3.67 ps=1.88

* nor output latch, set by OL high, reset by OR high, holds Q between reads. One of XLA4 and XLB4
* is off with VDD across it in sleep, so all four pfets are hvt at 0.18 um and kept at 1.26 um, since
* a wider stack loads OL, OR, LAT and LATB on the read.
XLA1 LAT OR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.1312 pd=1.05 ps=1.05
XLA2 LAT LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.224 pd=1.05 ps=1.98
XLA3 LA OR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 ad=0.2394 as=0.2394 pd=1.64 ps=1.64
XLA4 LAT LATB LA VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 ad=0.4221 as=0.2394 pd=3.19 ps=1.64
XLB1 LATB OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.1312 pd=1.05 ps=1.05
XLB2 LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.224 pd=1.05 ps=1.98
XLB3 LB OL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 ad=0.2394 as=0.2394 pd=1.64 ps=1.64
XLB4 LATB LAT LB VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.18 ad=0.4221 as=0.2394 pd=3.19 ps=1.64

* q driver, sized for a kit gate and 20 um of route. The pfet is off with VDD across it in sleep
* while Q is 0, so it is hvt at 0.18 um in 2 fingers of 1.4 um.
XQN Q LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=2.7 ps=2.7
XQP Q LATB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.4 l=0.18 m=2 ad=0.266 as=0.469 pd=1.78 ps=3.47
.ends
