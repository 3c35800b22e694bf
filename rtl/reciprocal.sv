// Serial reciprocal of the gain estimate

`timescale 1ns / 1ps

module reciprocal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] divisor,
    output logic [19:0] value,
    output logic        busy
);

  logic [15:0] remainder;
  logic [20:0] quotient;
  logic [4:0]  step;
  logic [16:0] trial;
  logic        fits;

  // take one quotient bit of 2^33 / divisor a clock
  assign trial = {remainder, 1'b0};
  assign fits  = trial >= {1'b0, divisor};

  // The divisor is at least 2^13, so the first 13 quotient bits of 2^33 are zero and the
  // division starts from a remainder of 2^12 with 21 bits to go. The divisor must hold
  // still while busy.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      value     <= 20'd1 << 18;
    end else if (start) begin
      remainder <= 16'd1 << 12;
      quotient  <= '0;
      step      <= 5'd21;
      busy      <= 1'b1;
    end else if (busy) begin
      remainder <= fits ? 16'(trial - {1'b0, divisor}) : trial[15:0];
      quotient  <= {quotient[19:0], fits};
      step      <= step - 1'b1;

      // round half up to 18 fraction bits
      if (step == 5'd1) begin
        busy  <= 1'b0;
        value <= 20'(({quotient[19:0], fits} + 21'd1) >> 1);
      end
    end
  end

endmodule
