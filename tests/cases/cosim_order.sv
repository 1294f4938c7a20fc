// d_cosim bit-order pattern

`timescale 1ns / 1ps

module cosim_order (
    input  logic [21:0] din,
    output logic [19:0] dout
);

  logic [4:0] slot = 5'd0;

  // Walk a one across dout on each rising din[21], or echo din[20:1] while din[0] is set
  always_ff @(posedge din[21]) slot <= slot == 5'd19 ? 5'd0 : slot + 1'b1;

  assign dout = din[0] ? din[20:1] : 20'd1 << slot;

endmodule
