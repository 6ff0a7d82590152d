// cut of pgctl with both header chains, the region clear and the DOUT clamp for the floorplan check tests
module mini (CLK, RESET_B, SLEEP_REQ, SLEEP_ACK, DIN, DOUT, AWAKE);
  input CLK;
  input RESET_B;
  input SLEEP_REQ;
  output SLEEP_ACK;
  input DIN;
  output DOUT;
  output AWAKE;

  wire rst;
  wire swclr_b;
  wire sleep;
  wire trickle_0;
  wire trickle_off;
  wire sync_hi;
  wire main_sleep;
  wire main_0;
  wire main_off;
  wire swrst_0_q;
  wire swrst_0_q_n;
  wire swrst_1_q_n;
  wire sw_rst_b;
  wire sw_q_0;
  wire sw_q_1;
  wire dout_b;
  wire sw_q_n_0;
  wire sw_q_n_1;

  ug_sync2rbp_1 u_reqsync (.CLK(CLK), .D(SLEEP_REQ), .RESET_B(RESET_B), .Q(sleep));
  ug_hdr_x4 u_hdr_t0 (.SLEEP(sleep), .SLEEPOUT(trickle_0));
  ug_hdr_x4 u_hdr_t1 (.SLEEP(trickle_0), .SLEEPOUT(trickle_off));

  ug_tiehi u_tiehi_sync (.L_HI(sync_hi));
  ug_sync2rbp_1 u_mainsync (.CLK(CLK), .D(trickle_off), .RESET_B(sync_hi), .Q(main_sleep));
  ug_hdr_x16 u_hdr_m0 (.SLEEP(main_sleep), .SLEEPOUT(main_0));
  ug_hdr_x16 u_hdr_m1 (.SLEEP(main_0), .SLEEPOUT(main_off));

  ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(main_off), .RESET_B(sync_hi), .Q(SLEEP_ACK));
  ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));

  ug_inv_1 u_rstinv (.A(RESET_B), .Y(rst));
  ug_nor2_1 u_swclr (.A(sleep), .B(rst), .Y(swclr_b));
  ug_dfrbp_1 u_swrst_0 (.CLK(CLK), .D(AWAKE), .RESET_B(swclr_b), .Q(swrst_0_q), .Q_N(swrst_0_q_n));
  ug_dfrbp_1 u_swrst_1 (.CLK(CLK), .D(swrst_0_q), .RESET_B(swclr_b), .Q(sw_rst_b), .Q_N(swrst_1_q_n));

  ug_dfrbp_1 sw_reg_0 (.CLK(CLK), .D(DIN), .RESET_B(sw_rst_b), .Q(sw_q_0), .Q_N(sw_q_n_0));
  ug_dfrbp_1 sw_reg_1 (.CLK(CLK), .D(sw_q_0), .RESET_B(sw_rst_b), .Q(sw_q_1), .Q_N(sw_q_n_1));

  ug_nand2_1 u_iso (.A(sw_q_1), .B(sw_rst_b), .Y(dout_b));
  ug_inv_1 u_dout (.A(dout_b), .Y(DOUT));
endmodule
