* latch-type voltage sense amplifier with output latch and Q driver
.subckt sense_amp DL DLB SAE Q VDD VSS

* junction areas from the drawn column, written by layout/column.py --update

* tail
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.76 as=0.76 pd=5.52 ps=5.52

* input pair, 4/0.25 each for an offset sigma near 7 mV untrimmed
XIL SL DL TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.62 as=0.93 pd=4.62 ps=6.93
XIR SR DLB TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=0.62 as=0.93 pd=4.62 ps=6.93

* cross-coupled latch
XNL OUTL OUTR SL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.41 pd=2.7 ps=2.82
XNR OUTR OUTL SR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.41 pd=2.7 ps=2.82
XPL OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.41 as=0.205 pd=2.82 ps=1.41
XPR OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.41 as=0.205 pd=2.82 ps=1.41

* reset high while SAE is low, inner nodes too so no charge is left from the last read
XRL OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.224 pd=1.98 ps=1.98
XRR OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.224 pd=1.98 ps=1.98
XRSL SL SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83
XRSR SR SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.147 as=0.0861 pd=1.54 ps=0.83

* nand output latch, set by OUTL low, reset by OUTR low, holds Q between reads
XLA1 LAT OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLA2 LAT LATB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLA3 LAT OUTL LA VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLA4 LA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.1312 pd=1.05 ps=1.05
XLB1 LATB OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLB2 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLB3 LATB OUTR LB VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.224 as=0.1312 pd=1.98 ps=1.05
XLB4 LB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1312 as=0.1312 pd=1.05 ps=1.05

* q driver, sized for a kit gate and 20 um of route
XQN Q LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.35 as=0.35 pd=2.7 ps=2.7
XQP Q LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.41 as=0.7 pd=2.82 ps=5.4
.ends
