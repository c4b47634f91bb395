* latch-type voltage sense amplifier with output latch and Q driver
.subckt sense_amp DL DLB SAE Q VDD VSS

* tail
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair, 4/0.25 each for an offset sigma near 7 mV untrimmed
XIL SL DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.6 as=0.6 pd=4.6 ps=4.6
XIR SR DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.6 as=0.6 pd=4.6 ps=4.6

* cross-coupled latch
XNL OUTL OUTR SL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR OUTR OUTL SR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset high while SAE is low, inner nodes too so no charge is left from the last read
XRL OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XRSL SL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR SR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand output latch, set by OUTL low, reset by OUTR low, holds Q between reads
XLA1 LAT OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLA2 LAT LATB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLA3 LAT OUTL LA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1 pd=1.86 ps=0.96
XLA4 LA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.1856 pd=0.96 ps=1.86
XLB1 LATB OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLB2 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XLB3 LATB OUTR LB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1 pd=1.86 ps=0.96
XLB4 LB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1 as=0.1856 pd=0.96 ps=1.86

* q driver, sized for a kit gate and 20 um of route
XQN Q LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP Q LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
