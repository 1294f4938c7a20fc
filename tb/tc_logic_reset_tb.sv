// Reset test for unknown outputs

`timescale 1ns / 1ps

module tc_logic_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [7:0] wdata = 8'h00;
  logic [3:0] n_strap = 4'd15;
  logic       divclk = 1'b0;
  logic       slip = 1'b0;
  logic       rail_hi = 1'b0;
  logic       rail_lo = 1'b0;

  logic [7:0] rdata;
  logic [1:0] band;
  logic [3:0] dac;
  logic       drive;
  logic       pfd_en;
  logic       div_rst;
  logic       inj_req;
  logic       oe_req;
  logic [3:0] n;
  logic       locked;
  logic       loss_of_lock;
  logic       out_of_range;
  logic       calibrating;
  logic       injecting;
  logic       bad_write;
  logic       dac_en;

  logic [29:0] outputs;
  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  tc_logic dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .we          (we),
      .addr        (addr),
      .wdata       (wdata),
      .rdata       (rdata),
      .n_strap     (n_strap),
      .divclk      (divclk),
      .slip        (slip),
      .rail_hi     (rail_hi),
      .rail_lo     (rail_lo),
      .band        (band),
      .dac         (dac),
      .drive       (drive),
      .pfd_en      (pfd_en),
      .div_rst     (div_rst),
      .inj_req     (inj_req),
      .oe_req      (oe_req),
      .n           (n),
      .locked      (locked),
      .loss_of_lock(loss_of_lock),
      .out_of_range(out_of_range),
      .calibrating (calibrating),
      .injecting   (injecting),
      .bad_write   (bad_write),
      .dac_en      (dac_en)
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  assign outputs = {
    rdata, band, dac, drive, pfd_en, div_rst, inj_req, oe_req, n, locked,
    loss_of_lock, out_of_range, calibrating, injecting, bad_write, dac_en
  };

  // Count the output bits that are x or z
  task automatic check_known(input string name);
    int unknown;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    reset_unknowns += unknown;
    if (unknown == 0) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s: %0d unknown bits in %b", name, unknown, outputs);
    end
  endtask

  initial begin
    // Assert reset with no clock, every flop starting unknown
    $display("reset without a clock");
    rst_n = 1'bx;
    #5 rst_n = 1'b0;
    for (int a = 0; a < 4; a++) begin
      #1 addr = a[1:0];
      #1 check_known($sformatf("address %0d in reset, no clock", a));
    end

    // Run the clock in reset and release it
    $display("reset with the clock running");
    clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #1 check_known("clocked reset");
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1 check_known("after release");
    for (int a = 0; a < 4; a++) begin
      @(negedge clk) addr = a[1:0];
      #1 check_known($sformatf("address %0d after release", a));
    end

    if (failed != 0) $fatal(1, "tc_logic_reset_tb failed");
    $finish(0);
  end

  // Report last, after any $fatal message
  final begin
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("tc_logic_reset_tb: %0d passed, %0d failed", passed, failed);
  end

endmodule
