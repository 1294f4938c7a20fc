// Frequency comparator testbench

`timescale 1ns / 1ps

module tc_fc_tb;

  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic divclk = 1'b0;
  logic start = 1'b0;
  logic wide = 1'b0;
  logic done, higher, lower, timeout;

  real divclk_period = PERIOD;
  bit  divclk_on = 1'b1;
  int  failed = 0;
  int  passed = 0;

  tc_fc dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .divclk (divclk),
      .start  (start),
      .wide   (wide),
      .done   (done),
      .higher (higher),
      .lower  (lower),
      .timeout(timeout)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Run divclk at the chosen period, offset from the reference edges
  initial begin
    #3.3;
    forever begin
      if (divclk_on) divclk = ~divclk;
      #(divclk_period / 2);
    end
  end

  // Start one window and return its verdict as h, l or t
  task automatic window(input bit use_wide, output string verdict, output int length);
    int count;
    @(negedge clk);
    wide  = use_wide;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    count = 1;
    while (!done && count < 200) begin
      @(negedge clk);
      count++;
    end
    length  = count;
    verdict = higher ? "h" : lower ? "l" : timeout ? "t" : "none";
  endtask

  task automatic expect_verdict(input bit use_wide, input real ratio, input string want);
    string got;
    int length, window_length;
    divclk_period = PERIOD / ratio;
    window_length = use_wide ? 64 : 32;
    repeat (3) @(negedge clk);
    window(use_wide, got, length);
    if (got == want && length == window_length) begin
      passed++;
      $display("  pass  W = %0d, divclk at %0.4f of the reference: %s after %0d cycles",
               window_length, ratio, got, length);
    end else begin
      failed++;
      $display("  FAIL  W = %0d, divclk at %0.4f of the reference: %s after %0d cycles, expected %s",
               window_length, ratio, got, length, want);
    end
  endtask

  initial begin
    $display("tc_fc_tb");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Check both windows on each side of their dead zones
    expect_verdict(1, 1.0, "t");
    expect_verdict(1, 67.0 / 64.0, "h");
    expect_verdict(1, 61.0 / 64.0, "l");
    expect_verdict(1, 65.0 / 64.0, "t");
    expect_verdict(1, 63.0 / 64.0, "t");
    expect_verdict(0, 1.0, "t");
    expect_verdict(0, 35.0 / 32.0, "h");
    expect_verdict(0, 29.0 / 32.0, "l");
    expect_verdict(0, 33.0 / 32.0, "t");
    expect_verdict(0, 31.0 / 32.0, "t");

    // A wide window at 1.02 is a timeout and a narrow one at 1.07 is higher
    expect_verdict(1, 1.02, "t");
    expect_verdict(0, 1.07, "h");

    // Check a ring three times fast and a ring far slow
    expect_verdict(1, 3.4, "h");
    expect_verdict(1, 0.3, "l");

    // Stop divclk altogether
    divclk_on = 1'b0;
    expect_verdict(0, 1.0, "l");

    $display("failures = %0d", failed);
    $display("tc_fc_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tc_fc_tb failed");
    $finish(0);
  end

endmodule
