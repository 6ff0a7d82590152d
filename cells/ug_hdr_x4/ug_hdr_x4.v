`timescale 1ns / 1ps

// the switch from VDD to VDDV is a supply path, so only the buffered chain is modelled
module ug_hdr_x4 (SLEEP, SLEEPOUT);
  input SLEEP;
  output SLEEPOUT;

  assign SLEEPOUT = SLEEP;
endmodule
