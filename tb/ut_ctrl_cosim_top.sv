// Single-vector wrapper of ut_ctrl for the d_cosim model in ngspice.
`timescale 1ns/1ps

module ut_ctrl_cosim_top (
    input  logic [0:6]  in,  // clk rst_n en osr0 osr1 osr2 bs
    output logic [0:15] out  // pd rst code0..code9 frac0 frac1 valid busy
);

  // The shim maps the first node of a vector to its leftmost bit, so the
  // vectors are declared [0:N] and follow the node order of the subcircuit.
  logic [9:0] code;
  logic [1:0] frac;

  ut_ctrl u_ctrl (
      .clk  (in[0]),
      .rst_n(in[1]),
      .en   (in[2]),
      .osr  ({in[5], in[4], in[3]}),
      .bs   (in[6]),
      .pd   (out[0]),
      .rst  (out[1]),
      .code (code),
      .frac (frac),
      .valid(out[14]),
      .busy (out[15])
  );

  assign out[2:11]  = {code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7], code[8], code[9]};
  assign out[12:13] = {frac[0], frac[1]};

endmodule
