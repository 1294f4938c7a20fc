// SAR search testbench

`timescale 1ns / 1ps

module tc_sar_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       busy, drive, fc_start, fc_wide, done, out_of_range;
  logic       fc_done = 1'b0;
  logic       fc_higher = 1'b0;
  logic       fc_lower = 1'b0;
  logic       fc_timeout = 1'b0;
  logic [5:0] code;

  // The stand-in comparator compares the code with a target code, with a dead zone in codes.
  real target = 0.0;
  real dead_zone = 0.3;
  int  windows = 0;
  int  wide_windows = 0;
  int  bad_windows = 0;
  real settle_from = 0.0;
  int  bad_settles = 0;
  int  drive_gaps = 0;
  int  failed = 0;
  int  passed = 0;
  string trials;

  tc_sar dut (
      .clk         (clk),
      .rst_n       (rst_n),
      .start       (start),
      .cancel      (1'b0),
      .busy        (busy),
      .drive       (drive),
      .fc_start    (fc_start),
      .fc_wide     (fc_wide),
      .fc_done     (fc_done),
      .fc_higher   (fc_higher),
      .fc_lower    (fc_lower),
      .fc_timeout  (fc_timeout),
      .code        (code),
      .done        (done),
      .out_of_range(out_of_range)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Answer each window after W cycles, W = 64 for band bits and 32 for DAC bits
  always @(posedge clk)
    if (fc_start) begin
      int length;
      logic [5:0] judged;
      judged = code;
      length = fc_wide ? 64 : 32;
      if (fc_wide != (windows < 2)) bad_windows++;
      trials = {trials, $sformatf(" %0d%s", judged, fc_wide ? "w" : "")};
      windows++;
      if (fc_wide) wide_windows++;
      repeat (length - 1) @(posedge clk);
      #1;
      fc_done    = 1'b1;
      fc_higher  = judged > target + dead_zone;
      fc_lower   = judged < target - dead_zone;
      fc_timeout = !fc_higher && !fc_lower;
      @(posedge clk);
      #1;
      {fc_done, fc_higher, fc_lower, fc_timeout} = '0;
    end

  // Time each settle from the start or the last verdict to the window's start
  always @(posedge clk) begin
    if (busy && !drive) drive_gaps++;
    if (fc_start && $realtime - settle_from != 12 * PERIOD) bad_settles++;
    if (start || fc_done) settle_from = $realtime;
  end

  // Run one search and check its code, its flag and its windows
  task automatic search(input real goal, input logic [5:0] want, input bit want_flag,
                        input int want_windows, input string name);
    int count;
    target = goal;
    windows = 0;
    wide_windows = 0;
    bad_windows = 0;
    bad_settles = 0;
    drive_gaps = 0;
    trials = "";
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    count = 0;
    while (!done && count < 2000) begin
      @(negedge clk);
      count++;
    end
    if (code == want && out_of_range == want_flag && windows == want_windows && wide_windows == 2 && bad_windows == 0 &&
        bad_settles == 0 && drive_gaps == 0) begin
      passed++;
      $display("  pass  %s: code %0d, out_of_range %0d, trials%s", name, code, out_of_range, trials);
    end else begin
      failed++;
      $display("  FAIL  %s: code %0d (want %0d), out_of_range %0d (want %0d), %0d windows (want %0d),",
               name, code, want, out_of_range, want_flag, windows, want_windows);
      $display("        %0d wide, %0d short settles, %0d cycles undriven, trials%s", wide_windows,
               bad_settles, drive_gaps, trials);
    end
    repeat (3) @(negedge clk);
  endtask

  initial begin
    $display("tc_sar_tb");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    if (busy || drive || done || out_of_range) begin
      failed++;
      $display("  FAIL  idle outputs not inactive after reset");
    end

    // Search codes with no timeout
    search(37.4, 6'd37, 1'b0, 6, "target 37.4 ends at 37");
    search(23.4, 6'd23, 1'b0, 6, "target 23.4 ends at 23");
    search(9.0 - 0.45, 6'd8, 1'b0, 6, "target 8.55 ends at 8");

    // Time out on a DAC bit and on a band bit
    search(44.1, 6'd44, 1'b0, 4, "DAC bit timeout ends at the trial code 44");
    search(32.1, 6'd31, 1'b0, 6, "band bit timeout at 32 clears the bit");
    search(15.9, 6'd15, 1'b0, 6, "band bit timeout at 16 clears the bit");
    search(24.1, 6'd24, 1'b0, 3, "DAC bit 3 timeout at 24 ends the search");

    // Reach either end
    search(63.2, 6'd63, 1'b0, 6, "target 63.2 ends at 63 on a timeout");
    search(70.0, 6'd63, 1'b1, 7, "target above code 63 sets out_of_range");
    search(0.2, 6'd0, 1'b0, 7, "target 0.2 ends at 0, extra window a timeout");
    search(-5.0, 6'd0, 1'b1, 7, "target below code 0 sets out_of_range");

    // Restart with a new target clears the flag
    search(50.0, 6'd50, 1'b0, 5, "restart clears out_of_range");

    $display("failures = %0d", failed);
    $display("tc_sar_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tc_sar_tb failed");
    $finish(0);
  end

endmodule
