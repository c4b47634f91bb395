KARSO hold_pattern_settled, checkerboard or its inverse set at power-up, held until VGND settles, gated words read first
.include ../cells/karso.spice
.include karso_harness.spice
.include stim/hold_pattern_settled.spice

XK CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso
.param wire_r=1 wire_c=1 inverse=0

* gmin far below the cell leakage, which is under 1 pA for the gated half at ss_cold, so VGND
* settles where the devices put it
* the other pattern decks' tolerances and the stimulus's time-step marks after wake: with neither,
* steps grew to 2.3 ns across the reads and a falling wordline rang by 0.1 V from point to point.
* the run starts from the cells' set state without an operating point (uic in the stimulus): at
* this gmin the operating point took 6 to 26 CPU-minutes of ngspice's fallbacks at ss_cold and at
* -40 C, or ended on a false solution
.option klu bypass=1 reltol=2e-3 vntol=1e-5 chgtol=1e-14 gmin=1e-18

* only the measured nodes, so eight runs at once fit in memory
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15)
.save v(xk.xcore.vgnd)

.control
run
set numdgt=15
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)  v(xk.xcore.wlf0) v(xk.xcore.wlf1) v(xk.xcore.wlf2) v(xk.xcore.wlf3) v(xk.xcore.wlf4) v(xk.xcore.wlf5) v(xk.xcore.wlf6) v(xk.xcore.wlf7) v(xk.xcore.wlf8) v(xk.xcore.wlf9) v(xk.xcore.wlf10) v(xk.xcore.wlf11) v(xk.xcore.wlf12) v(xk.xcore.wlf13) v(xk.xcore.wlf14) v(xk.xcore.wlf15)  v(xk.xcore.vgnd)
.endc
