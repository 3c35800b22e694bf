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

  logic [4:0]  ones1, ones2, n1_q, n2_q;
  logic [3:0]  ones3;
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

  // count d2 on the falling edge, half a cycle after it settles
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) ones2 <= '0;
    else ones2 <= 5'($countones(d2));
  end

  // count and align one conversion: d1 one edge after its r, d3 two
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones1      <= '0;
      ones3      <= '0;
      n1_q       <= '0;
      n2_q       <= '0;
      r_launched <= 1'b0;
      r_q        <= 1'b0;
      filled     <= '0;
    end else begin
      ones1      <= 5'($countones(d1));
      ones3      <= 4'($countones(d3));
      n1_q       <= ones1;
      n2_q       <= ones2;
      r_launched <= dither;
      r_q        <= r_launched;
      filled     <= {filled[1:0], 1'b1};
    end
  end

  // decode the back end, 2B = 16 k2 + 2 f - 15
  assign twice_b = 9'sd16 * (signed'(9'(n2_q)) - 9'sd8) + 9'sd2 * signed'(9'(ones3)) - 9'sd15;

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
