// three-header cut of pgctl for the floorplan check tests
module mini (CLK, RESET_B, SLEEP_REQ, SLEEP_ACK, DIN, DOUT, AWAKE);
  input CLK;
  input RESET_B;
  input SLEEP_REQ;
  output SLEEP_ACK;
  input DIN;
  output DOUT;
  output AWAKE;

  wire sleep;
  wire sleep_0;
  wire sleep_1;
  wire sleep_done;
  wire swrst_q;
  wire sw_rst_b;
  wire sw_q_0;
  wire sw_q_n_0;
  wire sw_q_n_1;

  ug_sync2rbp_1 u_reqsync (.CLK(CLK), .D(SLEEP_REQ), .RESET_B(RESET_B), .Q(sleep));
  ug_sync2rbp_1 u_acksync (.CLK(CLK), .D(sleep_done), .RESET_B(RESET_B), .Q(SLEEP_ACK));
  ug_inv_1 u_awake (.A(SLEEP_ACK), .Y(AWAKE));

  ug_hdr_x4 u_hdr_0 (.SLEEP(sleep), .SLEEPOUT(sleep_0));
  ug_hdr_x4 u_hdr_1 (.SLEEP(sleep_0), .SLEEPOUT(sleep_1));
  ug_hdr_x4 u_hdr_2 (.SLEEP(sleep_1), .SLEEPOUT(sleep_done));

  ug_dfrbp_1 u_swrst_0 (.CLK(CLK), .D(SLEEP_ACK), .RESET_B(RESET_B), .Q(swrst_q), .Q_N(sw_rst_b));
  ug_dfrbp_1 sw_reg_0 (.CLK(CLK), .D(DIN), .RESET_B(sw_rst_b), .Q(sw_q_0), .Q_N(sw_q_n_0));
  ug_dfrbp_1 sw_reg_1 (.CLK(CLK), .D(sw_q_0), .RESET_B(sw_rst_b), .Q(DOUT), .Q_N(sw_q_n_1));
endmodule
