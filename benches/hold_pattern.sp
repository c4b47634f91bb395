KARSO hold_pattern, checkerboard or its inverse held 1 us with the footer off, ungated rows read first
.include ../cells/karso.spice
.include karso_harness.spice
.include stim/hold_pattern.spice

XK CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso
.param wire_r=1 wire_c=1 inverse=0

* a charge tolerance of 1e-14 C or less, well under the 2 fC of a cell node: at 1e-13 C the time
* step grew to 0.5 ns across the fall of a wordline and every written cell flipped after its write
* reltol 2e-3: at 5e-3 the run at tt read five words of 32 as the word before, the data lines of
* the read staying at the old value, where 2e-3 and 1e-3 read every word
.option klu bypass=1 reltol=2e-3 vntol=1e-5 abstol=1e-11 chgtol=1e-14

* only the measured nodes, so eight runs at once fit in memory
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15)
.save v(xk.xcore.vgnd)

.control
run
set numdgt=15
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)  v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15)  v(xk.xcore.vgnd)
.endc
