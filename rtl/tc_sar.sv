// Successive-approximation search

`timescale 1ns / 1ps

module tc_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       busy,
    output logic       drive,
    output logic       fc_start,
    output logic       fc_wide,
    input  logic       fc_done,
    input  logic       fc_higher,
    input  logic       fc_lower,
    input  logic       fc_timeout,
    output logic [5:0] code,
    output logic       done,
    output logic       out_of_range
);

  // Hold every output inactive
  assign busy         = 1'b0;
  assign drive        = 1'b0;
  assign fc_start     = 1'b0;
  assign fc_wide      = 1'b0;
  assign code         = 6'd0;
  assign done         = 1'b0;
  assign out_of_range = 1'b0;

endmodule
