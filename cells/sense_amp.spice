* latch-type voltage sense amplifier with output latch and Q driver
.subckt sense_amp DL DLB SAE Q VDD VSS

* tail
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 8/0.3 each
XIL SL DL TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=1.2 as=1.2 pd=8.6 ps=8.6
XIR SR DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=1.2 as=1.2 pd=8.6 ps=8.6

* cross-coupled latch at 4/0.3, since its mismatch, not the input pair, sets most of the untrimmed offset
XNL OUTL OUTR SL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR OUTR OUTL SR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset high while SAE is low, inner nodes too so no charge is left from the last read
XRL OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRSL SL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR SR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* inverters ahead of the output latch, so both sides of the amplifier see the same load whatever
* state the output latch holds. A latch gate on OUTL and OUTR shifts the offset toward the last read.
XOL1 OL OUTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOL2 OL OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOR1 OR OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOR2 OR OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor output latch, set by OL high, reset by OR high, holds Q between reads
XLA1 LAT OR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLA2 LAT LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLA3 LA OR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1
XLA4 LAT LATB LA VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56
XLB1 LATB OL VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLB2 LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLB3 LB OL VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=1.56 ps=3.1
XLB4 LATB LAT LB VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=1.56

* q driver, sized for a kit gate and 20 um of route
XQN Q LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP Q LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
