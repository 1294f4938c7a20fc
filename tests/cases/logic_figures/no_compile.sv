// Source with a syntax error
module no_compile;
  initial begin
    $display("failures = 0")
  end
endmodule
