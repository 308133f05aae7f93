`timescale 1ns / 1ps

// d_cosim maps the first node of each bridge list to the vector's msb
module hc_ctrl_cosim (
  input  wire [6:0]  d_in,
  output wire [20:0] d_out
);

  hc_ctrl core (
    .clk    (d_in[6]),
    .rst_n  (d_in[5]),
    .en     (d_in[4]),
    .biasok (d_in[3]),
    .quiet  (d_in[2]),
    .hitl   (d_in[1]),
    .hith   (d_in[0]),
    .status (d_out[20:19]),
    .fast   (d_out[18]),
    .prst   (d_out[17]),
    .ready  (d_out[16]),
    .count  (d_out[15:0])
  );

endmodule
