// Lock and loss-of-lock detector

`timescale 1ns / 1ps

module tc_lock (
    input  logic clk,
    input  logic rst_n,
    input  logic slip,
    input  logic count_enable,
    input  logic loss_enable,
    output logic clean,
    output logic lost
);

  localparam logic [4:0] CLEAN_LAST = 5'd31;
  localparam int LOSS_WINDOW = 16;
  localparam logic [4:0] LOSS_SLIPS = 5'd4;

  logic [4:0]             clean_count;
  logic [LOSS_WINDOW-2:0] history;
  logic [4:0]             window_slips;

  // Count consecutive clean cycles
  assign clean = count_enable && !slip && clean_count == CLEAN_LAST;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clean_count <= '0;
    else if (lost || !count_enable || slip || clean) clean_count <= '0;
    else clean_count <= clean_count + 1'b1;

  // Count slips over the last 16 cycles, this one included
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) history <= '0;
    else history <= {history[LOSS_WINDOW-3:0], slip};

  always_comb begin
    window_slips = {4'd0, slip};
    for (int i = 0; i < LOSS_WINDOW - 1; i++) window_slips = window_slips + {4'd0, history[i]};
  end

  assign lost = loss_enable && window_slips >= LOSS_SLIPS;

endmodule
