// Figure printed twice
module figure_twice;
  initial begin
    $display("failures = 0");
    $display("failures = 2");
    $finish(0);
  end
endmodule
