* ug_rstsync_1: reset synchroniser, Q low as soon as RESET_B is low, high on the second rising CLK
* edge after RESET_B rises. Stage 1 takes VDD on the gates of its input inverter.

.SUBCKT ug_rstsync_1 CLK RESET_B Q VDD VNW VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VNW:B VSS:B

* stage 1 clock inverter and buffer
MN_S1_CLKN s1_clk_n CLK VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S1_CLKN s1_clk_n CLK VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_S1_CLKB s1_clk_buf s1_clk_n VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S1_CLKB s1_clk_buf s1_clk_n VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* stage 1 data input inverter
MN_S1_DIN s1_d_n VDD VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_DIN s1_d_n VDD VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 master: clocked inverter from d_n, open while CLK is low
MN_S1_M1 VSS s1_d_n s1_n0 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S1_M2 s1_n0 s1_clk_n s1_mst VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_M1 VDD s1_d_n s1_n1 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S1_M2 s1_n1 s1_clk_buf s1_mst VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 master feedback: clocked inverter from y, holding while CLK is high
MN_S1_MF1 s1_mst s1_clk_buf s1_n2 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S1_MF2 s1_n2 s1_y VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_MF1 s1_mst s1_clk_n s1_n3 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S1_MF2 s1_n3 s1_y VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 y = nand(mst, RESET_B)
MN_S1_Y1 VSS s1_mst s1_n6 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S1_Y2 s1_n6 RESET_B s1_y VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_Y1 VDD s1_mst s1_y VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S1_Y2 s1_y RESET_B VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 slave transfer from y, open while CLK is high
MN_S1_S1 s1_y s1_clk_buf s1_slv VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_S1 s1_y s1_clk_n s1_slv VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 slave keeper: nand(Q, RESET_B), closed while CLK is low
MN_S1_SF1 s1_slv s1_clk_n s1_n7 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S1_SF2 s1_n7 RESET_B s1_n4 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S1_SF3 s1_n4 q1 VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S1_SF1 s1_slv s1_clk_buf s1_n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S1_SF2 s1_n5 q1 VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S1_SF3 VDD RESET_B s1_n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 1 output
MN_S1_Q q1 s1_slv VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S1_Q q1 s1_slv VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* stage 2 clock inverter and buffer
MN_S2_CLKN s2_clk_n CLK VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S2_CLKN s2_clk_n CLK VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
MN_S2_CLKB s2_clk_buf s2_clk_n VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S2_CLKB s2_clk_buf s2_clk_n VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1

* stage 2 data input inverter
MN_S2_DIN s2_d_n q1 VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_DIN s2_d_n q1 VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 master: clocked inverter from d_n, open while CLK is low
MN_S2_M1 VSS s2_d_n s2_n0 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S2_M2 s2_n0 s2_clk_n s2_mst VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_M1 VDD s2_d_n s2_n1 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S2_M2 s2_n1 s2_clk_buf s2_mst VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 master feedback: clocked inverter from y, holding while CLK is high
MN_S2_MF1 s2_mst s2_clk_buf s2_n2 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S2_MF2 s2_n2 s2_y VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_MF1 s2_mst s2_clk_n s2_n3 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S2_MF2 s2_n3 s2_y VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 y = nand(mst, RESET_B)
MN_S2_Y1 VSS s2_mst s2_n6 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S2_Y2 s2_n6 RESET_B s2_y VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_Y1 VDD s2_mst s2_y VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S2_Y2 s2_y RESET_B VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 slave transfer from y, open while CLK is high
MN_S2_S1 s2_y s2_clk_buf s2_slv VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_S1 s2_y s2_clk_n s2_slv VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 slave keeper: nand(Q, RESET_B), closed while CLK is low
MN_S2_SF1 s2_slv s2_clk_n s2_n7 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S2_SF2 s2_n7 RESET_B s2_n4 VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MN_S2_SF3 s2_n4 Q VSS VSS sg13_hv_nmos w=0.76u l=0.45u ng=1
MP_S2_SF1 s2_slv s2_clk_buf s2_n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S2_SF2 s2_n5 Q VDD VNW sg13_hv_pmos w=0.76u l=0.45u ng=1
MP_S2_SF3 VDD RESET_B s2_n5 VNW sg13_hv_pmos w=0.76u l=0.45u ng=1

* stage 2 output
MN_S2_Q Q s2_slv VSS VSS sg13_hv_nmos w=0.89u l=0.45u ng=1
MP_S2_Q Q s2_slv VDD VNW sg13_hv_pmos w=0.89u l=0.45u ng=1
.ENDS ug_rstsync_1
