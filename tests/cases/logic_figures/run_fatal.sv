// Run that stops on a fatal error after its figure
module run_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
