* ug_dfrbp_1 stub for the capacitance runs: 5 fF on CLK and nothing else on an input
.subckt ug_dfrbp_1 CLK D RESET_B Q Q_N VDD VNW VSS
CCLK CLK VSS 5f
* the outputs rest at the levels of the reset state
RQ Q VSS 1meg
RQN Q_N VDD 1meg
.ends ug_dfrbp_1
