* ug_dfrbp_1: D flip-flop, rising CLK, asynchronous active-low RESET_B, outputs Q and Q_N
* D drives transistor gates only (input inverter), so a held D cannot feed VDDV while the cell sleeps.

.SUBCKT ug_dfrbp_1 CLK D RESET_B Q Q_N VDD VNW VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VNW:B VSS:B

* clock inverter and buffer
MN_CLKN clk_n CLK VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_CLKN clk_n CLK VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_CLKB clk_buf clk_n VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_CLKB clk_buf clk_n VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* data input inverter
MN_DIN d_n D VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_DIN d_n D VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* master: clocked inverter from d_n, open while CLK is low
MN_M1 VSS d_n n0 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_M2 n0 clk_n mst VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_M1 VDD d_n n1 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_M2 n1 clk_buf mst VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* master feedback: clocked inverter from y, holding while CLK is high
MN_MF1 mst clk_buf n2 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_MF2 n2 y VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_MF1 mst clk_n n3 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_MF2 n3 y VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* y = nand(mst, RESET_B)
MN_Y1 VSS mst n6 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_Y2 n6 RESET_B y VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_Y1 VDD mst y VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_Y2 y RESET_B VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* slave transfer from y, open while CLK is high
MN_S1 y clk_buf slv VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1 y clk_n slv VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* slave keeper: nand(Q, RESET_B), closed while CLK is low
MN_SF1 slv clk_n n7 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_SF2 n7 RESET_B n4 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_SF3 n4 Q VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_SF1 slv clk_buf n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_SF2 n5 Q VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_SF3 VDD RESET_B n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* outputs
MN_Q Q slv VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_Q Q slv VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_QN Q_N Q VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_QN Q_N Q VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
.ENDS ug_dfrbp_1
