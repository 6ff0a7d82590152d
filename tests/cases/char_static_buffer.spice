* ug_dfrbp_1 stub for the energy runs: CLK switches 100 fF on node x to VDD or VSS, and 1 MOhm leaks from VDD to VSS
.subckt ug_dfrbp_1 CLK D RESET_B Q Q_N VDD VNW VSS
* the two switches change over at the same input level, so no current flows from VDD to VSS through them
SUP VDD x CLK VSS high
SDOWN x VSS VSS CLK low
CX x VSS 100f
RSUPPLY VDD VSS 1meg
* the outputs rest at the levels of the reset state
RQ Q VSS 1meg
RQN Q_N VDD 1meg
.model high sw vt=1.5 vh=0 ron=10k roff=1e15
.model low sw vt=-1.5 vh=0 ron=10k roff=1e15
.ends ug_dfrbp_1
