// Margin search for d_cosim
`timescale 1ns / 1ps

// One input and one output vector keep the bit order on the d_cosim line fixed by this file alone.
// d_cosim takes each vector most significant bit first.
module search_cosim (
  input  wire [3:0]  inputs,
  output wire [13:0] outputs
);
  wire clk, rst_n, start, dout;
  wire tm, rd, sign, done, flipped, flip_sign;
  wire [3:0] mag, flip_mag;

  assign {clk, rst_n, start, dout} = inputs;
  assign outputs = {tm, rd, sign, mag, done, flipped, flip_sign, flip_mag};

  margin_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
    .tm(tm), .rd(rd), .sign(sign), .mag(mag),
    .done(done), .flipped(flipped), .flip_sign(flip_sign), .flip_mag(flip_mag)
  );
endmodule
