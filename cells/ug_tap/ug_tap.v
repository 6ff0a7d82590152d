`timescale 1ns / 1ps

// well and substrate ties only, no logic
module ug_tap ();
endmodule
