`timescale 1ns / 1ps

// bit order, msb first as d_cosim lists them: pins_in = {clk, rst_n, en, rate, bit_c}, pins_out = {phi1_c, clr_c, phi2_c, strobe_c, bias_c, bit, bit_valid}
module megrim_seq_cosim (
  input  wire [4:0] pins_in,
  output wire [6:0] pins_out
);

  megrim_seq sequencer (
    .clk       (pins_in[4]),
    .rst_n     (pins_in[3]),
    .en        (pins_in[2]),
    .rate      (pins_in[1]),
    .bit_c     (pins_in[0]),
    .phi1_c    (pins_out[6]),
    .clr_c     (pins_out[5]),
    .phi2_c    (pins_out[4]),
    .strobe_c  (pins_out[3]),
    .bias_c    (pins_out[2]),
    .\bit      (pins_out[1]),
    .bit_valid (pins_out[0])
  );

endmodule
