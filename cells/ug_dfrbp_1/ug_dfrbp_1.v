`timescale 1ns / 1ps

module ug_dfrbp_1 (CLK, D, RESET_B, Q, Q_N);
  input CLK;
  input D;
  input RESET_B;
  output Q;
  output Q_N;

  reg state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  assign Q = state;
  assign Q_N = !state;
endmodule
