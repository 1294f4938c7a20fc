// Fallback band stepper

`timescale 1ns / 1ps

module tc_fallback (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] load_code,
    input  logic       rail_hi,
    input  logic       rail_lo,
    output logic       busy,
    output logic       step,
    output logic [5:0] code,
    output logic       out_of_range
);

  // Hold every output inactive
  assign busy         = 1'b0;
  assign step         = 1'b0;
  assign code         = 6'd0;
  assign out_of_range = 1'b0;

endmodule
