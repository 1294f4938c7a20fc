// Frequency comparator

`timescale 1ns / 1ps

module tc_fc (
    input  logic clk,
    input  logic rst_n,
    input  logic divclk,
    input  logic start,
    input  logic wide,
    output logic done,
    output logic higher,
    output logic lower,
    output logic timeout
);

  // Hold the verdict inactive
  assign done    = 1'b0;
  assign higher  = 1'b0;
  assign lower   = 1'b0;
  assign timeout = 1'b0;

endmodule
