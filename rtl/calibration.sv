// Stage-1 gain calibration

`timescale 1ns / 1ps

module calibration #(
    parameter int WINDOW_BITS = 22,
    parameter logic [22:0] SEED = 23'h2a5c3d
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] d1,
    input  logic [15:0] d2,
    input  logic [14:0] d3,
    output logic        dither,
    output logic [11:0] code,
    output logic        over_range,
    output logic [15:0] gain,
    output logic        gain_valid
);

  logic [15:0] d1_q, d2_q;
  logic [14:0] d3_q;
  logic [4:0]  n1_q, n2_q;
  logic        r_launched, r_q;
  logic [2:0]  filled;

  logic signed [8:0]  twice_b;
  logic signed [29:0] product;
  logic signed [13:0] base, raw, corrected;
  logic               counted;
  logic               accept;
  logic [15:0]        estimate;
  logic [19:0]        inverse;

  // launch the dither
  prbs #(.SEED(SEED)) u_prbs (
      .clk  (clk),
      .rst_n(rst_n),
      .r    (dither)
  );

  // take d2 on the falling edge, half a cycle after it settles
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) d2_q <= '0;
    else d2_q <= d2;
  end

  // capture and align one conversion: d1 one edge after its r, d3 two
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d1_q       <= '0;
      d3_q       <= '0;
      n1_q       <= '0;
      n2_q       <= '0;
      r_launched <= 1'b0;
      r_q        <= 1'b0;
      filled     <= '0;
    end else begin
      d1_q       <= d1;
      d3_q       <= d3;
      n1_q       <= 5'($countones(d1_q));
      n2_q       <= 5'($countones(d2_q));
      r_launched <= dither;
      r_q        <= r_launched;
      filled     <= {filled[1:0], 1'b1};
    end
  end

  // decode the back end, 2B = 16 k2 + 2 f - 15
  assign twice_b = 9'sd16 * (signed'(9'(n2_q)) - 9'sd8) + 9'sd2 * signed'(9'($countones(d3_q))) - 9'sd15;

  // correct in quarter LSBs plus 2048, where 256 n1 stands for 4 (64 k1 + 512)
  assign product   = 30'(twice_b) * 30'(signed'({1'b0, inverse}));
  assign base      = signed'(14'(n1_q)) * 14'sd256 + (r_q ? 14'sd64 : -14'sd64);
  assign raw       = base + 14'(twice_b) * 14'sd2;
  assign corrected = base + 14'((product + 30'sd65536) >>> 17);

  // The correlator takes only conversions whose corrected code is in range, and none
  // until the first one has passed the capture stages.
  assign counted = filled[2] && corrected >= 0 && corrected <= 14'sd4095;

  correlator #(.WINDOW_BITS(WINDOW_BITS)) u_correlator (
      .clk     (clk),
      .rst_n   (rst_n),
      .counted (counted),
      .sign    (r_q),
      .twice_b (twice_b),
      .accept  (accept),
      .estimate(estimate)
  );

  // hold the estimate and form its reciprocal
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain       <= 16'd1 << 14;
      gain_valid <= 1'b0;
    end else if (accept) begin
      gain       <= estimate;
      gain_valid <= 1'b1;
    end
  end

  reciprocal u_reciprocal (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (accept),
      .divisor(gain),
      .value  (inverse),
      .busy   ()
  );

  // clamp the code, offset binary
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= '0;
      over_range <= 1'b0;
    end else begin
      code       <= corrected < 0 ? 12'd0 : corrected > 14'sd4095 ? 12'hfff : 12'(corrected);
      over_range <= raw < 0 || raw > 14'sd4095;
    end
  end

endmodule
