yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang --blackboxed-module karso_clock_gate rtl/karso_ctrl.sv
hierarchy -check -top karso_ctrl

# behavioural clock gates to the kit's latch-based gate
chtype -map karso_clock_gate sky130_fd_sc_hd__dlclkp_1 karso_ctrl
hierarchy -top karso_ctrl

synth -top karso_ctrl -flatten

# kit cells, low-power flow cells kept out
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# constants from a tie cell, and a buffer wherever one net drives two ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
stat -liberty $liberty
select karso_ctrl
write_json -selected build/ctrl/karso_ctrl.json
