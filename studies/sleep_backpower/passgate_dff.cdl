* passgate_dff: reference flop for the sleep back-power study, not a library cell
* D enters the master through a transmission gate. In sleep a held D reaches mst, and the master
* feedback gate and inverter carry it on to the cell's VDD. Device sizes are those of ug_dfrbp_1.

.SUBCKT passgate_dff CLK D RESET_B Q Q_N VDD VNW VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VNW:B VSS:B

* clock inverter and buffer
MN_CLKN clk_n CLK VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_CLKN clk_n CLK VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_CLKB clk_buf clk_n VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_CLKB clk_buf clk_n VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* input gate, open while CLK is low
MN_TI D clk_n mst VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_TI D clk_buf mst VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* y = nand(mst, RESET_B)
MN_Y1 VSS mst n6 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_Y2 n6 RESET_B y VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_Y1 VDD mst y VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_Y2 y RESET_B VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* master feedback inverter and its gate, open while CLK is high
MN_MF mf y VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_MF mf y VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MN_TM mf clk_buf mst VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_TM mf clk_n mst VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* slave gate from y, open while CLK is high
MN_S1 y clk_buf slv VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1 y clk_n slv VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* slave keeper nand(Q, RESET_B) and its gate, open while CLK is low
MN_SF1 sf Q n4 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_SF2 n4 RESET_B VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_SF1 sf Q VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_SF2 sf RESET_B VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MN_TS sf clk_n slv VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_TS sf clk_buf slv VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* outputs
MN_Q Q slv VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_Q Q slv VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_QN Q_N Q VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_QN Q_N Q VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
.ENDS passgate_dff
