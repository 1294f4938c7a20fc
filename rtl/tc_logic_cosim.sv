// treeclock logic for d_cosim

`timescale 1ns / 1ps

module tc_logic_cosim (
    input  logic [21:0] din,
    output logic [19:0] dout
);

  logic [7:0] rdata;
  logic       calibrating;
  logic       bad_write;

  // ngspice d_cosim maps the first bit of each instance vector to bit 21 of din and bit 19 of dout.
  tc_logic logic_top (
      .clk         (din[21]),
      .rst_n       (din[20]),
      .we          (din[19]),
      .addr        (din[18:17]),
      .wdata       (din[16:9]),
      .n_strap     (din[8:5]),
      .divclk      (din[4]),
      .slip        (din[3]),
      .rail_hi     (din[2]),
      .rail_lo     (din[1]),
      .rdata       (rdata),
      .band        (dout[19:18]),
      .dac         (dout[17:14]),
      .drive       (dout[13]),
      .pfd_en      (dout[12]),
      .div_rst     (dout[11]),
      .inj_req     (dout[10]),
      .oe_req      (dout[9]),
      .n           (dout[8:5]),
      .locked      (dout[4]),
      .loss_of_lock(dout[3]),
      .out_of_range(dout[2]),
      .injecting   (dout[1]),
      .calibrating (calibrating),
      .bad_write   (bad_write),
      .dac_en      (dout[0])
  );

endmodule
