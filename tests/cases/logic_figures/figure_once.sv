// Figure printed once
module figure_once;
  initial begin
    $display("case one  FAIL");
    $display("failures = 3");
    $finish(0);
  end
endmodule
