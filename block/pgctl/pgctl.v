// power-gate controller: cells only, the trickle and main header chains instantiated as daisy chains
module pgctl (CLK, RESET_B, SLEEP_REQ, SLEEP_ACK, DIN, DOUT, AWAKE, READY, REV0);
  input CLK;
  input RESET_B;
  input SLEEP_REQ;
  output SLEEP_ACK;
  input DIN;
  output DOUT;
  output AWAKE;
  output READY;
  output REV0;

  wire rst_b;
  wire rst;
  wire swclr_b;
  wire sleep;
  wire trickle_off;
  wire sync_hi;
  wire main_sleep;
  wire main_0;
  wire main_off;
  wire swrst_0_q;
  wire swrst_0_q_n;
  wire sw_rst_b;
  wire swrst_1_q_n;
  wire sw_clk;
  wire ready_d;
  wire ready_q_n;
  wire rev_d;
  wire rev_q_n;
  wire sw_q_0;
  wire sw_q_1;
  wire sw_q_2;
  wire sw_q_3;
  wire sw_q_4;
  wire sw_q_5;
  wire dout_b;
  wire sw_q_n_0;
  wire sw_q_n_1;
  wire sw_q_n_2;
  wire sw_q_n_3;
  wire sw_q_n_4;
  wire sw_q_n_5;

  // controller reset and request
  ug_rstsync_1 u_rstsync (.CLK(CLK), .RESET_B(RESET_B), .Q(rst_b));
  ug_sync2rbp_1 u_reqsync (.CLK(CLK), .D(SLEEP_REQ), .RESET_B(rst_b), .Q(sleep));

  // status: READY rises on the first edge after rst_b is released, REV0 is a revision bit that reads 0
  ug_tiehi u_tiehi (.L_HI(ready_d));
  ug_dfrbp_1 u_ready (.CLK(CLK), .D(ready_d), .RESET_B(rst_b), .Q(READY), .Q_N(ready_q_n));
  ug_tielo u_tielo (.L_LO(rev_d));
  ug_dfrbp_1 u_rev (.CLK(CLK), .D(rev_d), .RESET_B(rst_b), .Q(REV0), .Q_N(rev_q_n));

  // trickle chain, then the main chain two edges later. The two synchronisers of the chains are never
  // reset, because a reset while the region sleeps would turn both chains on at once into a discharged VDDV.
  ug_hdr_x4 u_hdr_t0 (.SLEEP(sleep), .SLEEPOUT(trickle_off));
  ug_tiehi u_tiehi_sync (.L_HI(sync_hi));
  ug_sync2rbp_1 u_mainsync (.CLK(CLK), .D(trickle_off), .RESET_B(sync_hi), .Q(main_sleep));
  ug_hdr_x16 u_hdr_m0 (.SLEEP(main_sleep), .SLEEPOUT(main_0));
  ug_hdr_x16 u_hdr_m1 (.SLEEP(main_0), .SLEEPOUT(main_off));

  // acknowledge
  ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(main_off), .RESET_B(sync_hi), .Q(SLEEP_ACK));
  ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));

  // region reset, cleared at once by a request or the controller reset and released two edges after AWAKE rises
  ug_inv_1 u_rstinv (.A(rst_b), .Y(rst));
  ug_nor2_1 u_swclr (.A(sleep), .B(rst), .Y(swclr_b));
  ug_dfrbp_1 u_swrst_0 (.CLK(CLK), .D(AWAKE), .RESET_B(swclr_b), .Q(swrst_0_q), .Q_N(swrst_0_q_n));
  ug_dfrbp_1 u_swrst_1 (.CLK(CLK), .D(swrst_0_q), .RESET_B(swclr_b), .Q(sw_rst_b), .Q_N(swrst_1_q_n));

  // region clock; the buffer is always-on, because the header count takes the region's current as the six flops alone
  ug_buf_2 u_clkbuf (.A(CLK), .X(sw_clk));

  // switched region
  ug_dfrbp_1 sw_reg_0 (.CLK(sw_clk), .D(DIN), .RESET_B(sw_rst_b), .Q(sw_q_0), .Q_N(sw_q_n_0));
  ug_dfrbp_1 sw_reg_1 (.CLK(sw_clk), .D(sw_q_0), .RESET_B(sw_rst_b), .Q(sw_q_1), .Q_N(sw_q_n_1));
  ug_dfrbp_1 sw_reg_2 (.CLK(sw_clk), .D(sw_q_1), .RESET_B(sw_rst_b), .Q(sw_q_2), .Q_N(sw_q_n_2));
  ug_dfrbp_1 sw_reg_3 (.CLK(sw_clk), .D(sw_q_2), .RESET_B(sw_rst_b), .Q(sw_q_3), .Q_N(sw_q_n_3));
  ug_dfrbp_1 sw_reg_4 (.CLK(sw_clk), .D(sw_q_3), .RESET_B(sw_rst_b), .Q(sw_q_4), .Q_N(sw_q_n_4));
  ug_dfrbp_1 sw_reg_5 (.CLK(sw_clk), .D(sw_q_4), .RESET_B(sw_rst_b), .Q(sw_q_5), .Q_N(sw_q_n_5));

  // DOUT clamp, low while the region is reset. B holds the NAND's output high through its own PMOS and
  // cuts the NMOS stack, so A may float while VDDV is off.
  ug_nand2_1 u_iso (.A(sw_q_5), .B(sw_rst_b), .Y(dout_b));
  ug_inv_1 u_dout (.A(dout_b), .Y(DOUT));
endmodule
