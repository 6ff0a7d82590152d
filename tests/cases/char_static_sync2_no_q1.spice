* ug_sync2rbp_1 stub without the stage 1 node q1, which the state check reads
.subckt ug_sync2rbp_1 CLK D RESET_B Q VDD VNW VSS
CCLK CLK VSS 5f
RQ Q VSS 1meg
.ends ug_sync2rbp_1
