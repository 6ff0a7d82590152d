`timescale 1ns / 1ps

module ug_rstsync_1 (CLK, RESET_B, Q);
  input CLK;
  input RESET_B;
  output Q;

  reg first;
  reg second;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) begin
      first <= 1'b0;
      second <= 1'b0;
    end else begin
      first <= 1'b1;
      second <= first;
    end

  assign Q = second;
endmodule
