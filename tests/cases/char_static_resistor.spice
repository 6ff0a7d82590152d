* ug_dfrbp_1 stub for the leakage runs: 1 MOhm from VDD to VSS
.subckt ug_dfrbp_1 CLK D RESET_B Q Q_N VDD VNW VSS
RSUPPLY VDD VSS 1meg
* the outputs rest at the levels of the reset state
RQ Q VSS 1meg
RQN Q_N VDD 1meg
.ends ug_dfrbp_1
