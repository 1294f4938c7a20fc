// Figure left out
module figure_missing;
  initial begin
    $display("tc_logic_bench: no figure");
    $finish(0);
  end
endmodule
