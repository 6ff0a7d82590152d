`timescale 1ns / 1ps

module ug_sync2rbp_1 (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  reg first;
  reg second;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      first <= 1'b0;
      second <= 1'b0;
    end else begin
      first <= D;
      second <= first;
    end

  assign Q = second;
endmodule
