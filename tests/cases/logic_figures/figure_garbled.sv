// Figure that is not a count
module figure_garbled;
  initial begin
    $display("failures = three");
    $finish(0);
  end
endmodule
