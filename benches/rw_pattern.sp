KARSO rw_pattern, 32 distinct words written and read back across rows
.include ../cells/karso.spice
.include karso_harness.spice
.include stim/rw_pattern.spice
.param wire_r=1 wire_c=1
.option klu bypass=1

.control
run
wrdata waves.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xk.wlf0) v(xk.wlf1) v(xk.wlf2) v(xk.wlf3) v(xk.wlf4) v(xk.wlf5) v(xk.wlf6) v(xk.wlf7) v(xk.wlf8) v(xk.wlf9) v(xk.wlf10) v(xk.wlf11) v(xk.wlf12) v(xk.wlf13) v(xk.wlf14) v(xk.wlf15)
rusage time
.endc
