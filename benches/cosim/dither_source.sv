// Dither source for the converter decks

`timescale 1ns / 1ps

module dither_source #(
    parameter int SKIP = 0
) (
    input  wire clk,
    input  wire rst_n,
    output wire r
);

  localparam logic [22:0] BASE = 23'h2a5c3d;

  // advance the sequence by SKIP clocks, so that each converter deck takes up the conversions after the last
  function automatic logic [22:0] advance(input logic [22:0] start, input int steps);
    logic [22:0] state;
    state = start;
    for (int step = 0; step < steps; step++) state = {state[21:0], state[22] ^ state[17]};
    return state;
  endfunction

  // start where r takes both values and both transitions within a few conversions
  prbs #(.SEED(advance(BASE, SKIP))) u_prbs (
      .clk  (clk),
      .rst_n(rst_n),
      .r    (r)
  );

endmodule
