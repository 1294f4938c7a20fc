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

  // Nine bits hold the count of a ring at its highest frequency over the wide window.
  localparam int WIDTH = 9;
  localparam logic [WIDTH-1:0] WIDE_WINDOW = 9'd64;
  localparam logic [WIDTH-1:0] NARROW_WINDOW = 9'd32;
  localparam logic [WIDTH-1:0] DEAD_ZONE = 9'd2;

  logic [1:0]       divclk_reset;
  logic [WIDTH-1:0] count_binary;
  logic [WIDTH-1:0] count_gray;
  logic [WIDTH-1:0] next_binary;
  logic [WIDTH-1:0] sampled_gray;
  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] counted;
  logic [WIDTH-1:0] window;
  logic [WIDTH-1:0] cycles;
  logic             running;

  // Release the divided domain's reset on its own edges
  always_ff @(posedge divclk or negedge rst_n)
    if (!rst_n) divclk_reset <= '0;
    else divclk_reset <= {divclk_reset[0], 1'b1};

  // Count divclk in Gray code, one bit changing an edge
  assign next_binary = count_binary + 1'b1;

  always_ff @(posedge divclk or negedge divclk_reset[1])
    if (!divclk_reset[1]) begin
      count_binary <= '0;
      count_gray   <= '0;
    end else begin
      count_binary <= next_binary;
      count_gray   <= next_binary ^ (next_binary >> 1);
    end

  // Sample the Gray count in the reference domain
  tc_sync #(
      .WIDTH(WIDTH)
  ) count_sync (
      .clk  (clk),
      .rst_n(rst_n),
      .d    (count_gray),
      .q    (sampled_gray)
  );

  always_comb begin
    sampled[WIDTH-1] = sampled_gray[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) sampled[i] = sampled[i+1] ^ sampled_gray[i];
  end

  // Time the window in reference cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running <= 1'b0;
      first   <= '0;
      window  <= '0;
      cycles  <= '0;
    end else if (start) begin
      running <= 1'b1;
      first   <= sampled;
      window  <= wide ? WIDE_WINDOW : NARROW_WINDOW;
      cycles  <= '0;
    end else if (running) begin
      cycles <= cycles + 1'b1;
      if (done) running <= 1'b0;
    end

  // Judge the count at the window's end
  assign counted = sampled - first;
  assign done    = running && cycles == window - 1'b1;
  assign higher  = done && counted >= window + DEAD_ZONE;
  assign lower   = done && counted <= window - DEAD_ZONE;
  assign timeout = done && !higher && !lower;

endmodule
