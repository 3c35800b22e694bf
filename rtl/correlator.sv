// Dither correlator and busy test

`timescale 1ns / 1ps

module correlator #(
    parameter int WINDOW_BITS = 22
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              counted,
    input  logic              sign,
    input  logic signed [8:0] twice_b,
    output logic              accept,
    output logic [15:0]       estimate
);

  // The busy test sees the dither-free code clamped to +-48.5 LSB, which covers the
  // back end's reach with the full comparator redundancy. A bitmap of the values seen
  // gives the distinct count, and SLOTS value counters for each sign find a crowded
  // value. A counter only has to show when it passes 1/8 of the 2^(WINDOW_BITS-1)
  // conversions expected for its sign, so it is WINDOW_BITS-3 bits wide.
  localparam int BINS = 98;
  localparam int SLOTS = 3;
  localparam int COUNT_BITS = WINDOW_BITS - 3;
  localparam int SUM_BITS = WINDOW_BITS + 9;
  localparam int SHIFT = WINDOW_BITS - 9;
  localparam logic [COUNT_BITS-1:0] SHARE = COUNT_BITS'(1) << (WINDOW_BITS - 4);
  localparam logic [4:0] DISTINCT = 5'd16;

  if (WINDOW_BITS < 10 || WINDOW_BITS > 22) begin : window_check
    $error("WINDOW_BITS must lie in 10 to 22");
  end

  logic [WINDOW_BITS-1:0]     total;
  logic signed [SUM_BITS-1:0] sum;
  logic [2*BINS-1:0]          seen;
  logic [SLOTS-1:0][6:0]      tags[2];
  logic [SLOTS-1:0][COUNT_BITS-1:0] tallies[2];
  logic [4:0]                 distinct_low, distinct_high;
  logic [1:0]                 crowded;

  logic                       last;
  logic signed [SUM_BITS-1:0] sum_next;
  logic signed [9:0]          free;
  logic [6:0]                 bin;
  logic [7:0]                 address;
  logic                       fresh;
  logic [SLOTS-1:0][6:0]      bank_tags, tags_next;
  logic [SLOTS-1:0][COUNT_BITS-1:0] bank_tallies, tallies_next;
  logic [SLOTS-1:0]           live, hit, at_share, spare;
  logic                       found, vacant;
  logic [4:0]                 distinct_low_next, distinct_high_next;
  logic [1:0]                 crowded_next;
  logic signed [SUM_BITS:0]   rounded;

  // count the window and sum 2B r
  assign last     = counted && total == {WINDOW_BITS{1'b1}};
  assign sum_next = sign ? sum + SUM_BITS'(twice_b) : sum - SUM_BITS'(twice_b);

  // bin the dither-free code 2B + 32 r, low bins for r = -1
  assign free    = sign ? 10'(twice_b) + 10'sd32 : 10'(twice_b) - 10'sd32;
  assign bin     = free < -10'sd97 ? 7'd0 : free > 10'sd97 ? 7'd97 : 7'((free + 10'sd97) >>> 1);
  assign address = sign ? 8'(bin) + 8'(BINS) : 8'(bin);
  assign fresh   = !seen[address];

  // match the value against the live slots of its sign
  assign bank_tags    = tags[sign];
  assign bank_tallies = tallies[sign];
  assign found        = |hit;
  assign vacant       = |spare;

  // A hit counts up, a new value takes the lowest free slot, and with none free every
  // count drops by one. A count can wrap only after it has passed SHARE, which has
  // already failed the window.
  for (genvar i = 0; i < SLOTS; i++) begin : slot
    localparam logic [SLOTS-1:0] BELOW = SLOTS'((1 << i) - 1);

    assign live[i]     = bank_tallies[i] != '0;
    assign hit[i]      = live[i] && bank_tags[i] == bin;
    assign at_share[i] = bank_tallies[i] == SHARE;
    assign spare[i]    = !live[i] && (live & BELOW) == BELOW;

    assign tags_next[i]    = !found && spare[i] ? bin : bank_tags[i];
    assign tallies_next[i] = found ? bank_tallies[i] + COUNT_BITS'(hit[i])
                           : vacant ? (spare[i] ? COUNT_BITS'(1) : bank_tallies[i])
                           : bank_tallies[i] - 1'b1;
  end

  // track the distinct count and a crowded value
  always_comb begin
    distinct_low_next  = distinct_low;
    distinct_high_next = distinct_high;
    crowded_next       = crowded;
    if (counted) begin
      if (fresh && !sign && distinct_low != DISTINCT) distinct_low_next = distinct_low + 1'b1;
      if (fresh && sign && distinct_high != DISTINCT) distinct_high_next = distinct_high + 1'b1;
      if (|(hit & at_share)) crowded_next[sign] = 1'b1;
    end
  end

  // judge the window, and round -sum / 2^SHIFT half up, held to 0.5 to 4
  assign accept  = last && distinct_low_next == DISTINCT && distinct_high_next == DISTINCT && crowded_next == 2'b00;
  assign rounded = (-(SUM_BITS + 1)'(sum_next) + ((SUM_BITS + 1)'(1) << (SHIFT - 1))) >>> SHIFT;

  assign estimate = rounded < 8192 ? 16'd8192 : rounded > 65535 ? 16'hffff : 16'(rounded);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      total         <= '0;
      sum           <= '0;
      seen          <= '0;
      for (int i = 0; i < 2; i++) begin
        tags[i]    <= '0;
        tallies[i] <= '0;
      end
      distinct_low  <= '0;
      distinct_high <= '0;
      crowded       <= '0;
    end else if (last) begin
      total         <= '0;
      sum           <= '0;
      seen          <= '0;
      for (int i = 0; i < 2; i++) tallies[i] <= '0;
      distinct_low  <= '0;
      distinct_high <= '0;
      crowded       <= '0;
    end else if (counted) begin
      total           <= total + 1'b1;
      sum             <= sum_next;
      seen[address]   <= 1'b1;
      tags[sign]      <= tags_next;
      tallies[sign]   <= tallies_next;
      distinct_low    <= distinct_low_next;
      distinct_high   <= distinct_high_next;
      crowded         <= crowded_next;
    end
  end

endmodule
