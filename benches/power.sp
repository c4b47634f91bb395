KARSO power, reads and writes alternating at 50 MHz
.include ../cells/karso.spice
.include karso_harness.spice
.include stim/power.spice

* the macro's two halves as in karso, the controller on a supply of its own so its share is measured
VDDC VDDC 0 {vdd}
XCTRL CLK RST_N CE WE SLEEP A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 VDDC VSS karso_ctrl
XCORE PRE_B_R WLEN_R SAE_R WDEN_R SEL_R AWAKE_R AR1 AR2 AR3 AR4 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS karso_core
.param wire_r=1 wire_c=1
.option klu bypass=1

* only the measured nodes, so eight runs at once fit in memory
.save i(VDD) i(VDDC)

* slots 2 to 11, after the first write and read have left the power-up state
.meas tran i_core avg i(VDD) from=50n to=250n
.meas tran i_ctrl avg i(VDDC) from=50n to=250n
.meas tran power_uw param='-vdd*(i_core + i_ctrl)*1e6'
.meas tran controller_uw param='-vdd*i_ctrl*1e6'
