KARSO rw_pattern, 32 distinct words written and read back across rows
.include ../cells/karso.spice
.include karso_harness.spice
.include stim/rw_pattern.spice

XK CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso
.param wire_r=1 wire_c=1
* a charge tolerance of 1e-14 C or less, well under the 2 fC of a cell node: at 1e-13 C the time
* step grew to 0.5 ns across the fall of a wordline and every written cell flipped after its write
.option klu bypass=1 reltol=5e-3 vntol=1e-5 abstol=1e-11 chgtol=1e-14

* only the measured nodes, so eight runs at once fit in memory
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15)

.control
run
set numdgt=15
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)  v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15) 
rusage time
.endc
