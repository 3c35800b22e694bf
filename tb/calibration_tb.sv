// Calibration logic against the model's vectors

`timescale 1ns / 1ps

module calibration_tb;

  parameter int WINDOW_BITS = 22;

  localparam realtime HALF = 250.0;
  localparam realtime SETTLE = 20.0;
  localparam int LATENCY = 3;
  localparam int REPORTED = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] d1 = '0;
  logic [15:0] d2 = '0;
  logic [14:0] d3 = '0;
  wire         dither;
  wire  [11:0] code;
  wire         over_range;
  wire  [15:0] gain;
  wire         gain_valid;

  calibration #(.WINDOW_BITS(WINDOW_BITS)) dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .d1        (d1),
      .d2        (d2),
      .d3        (d3),
      .dither    (dither),
      .code      (code),
      .over_range(over_range),
      .gain      (gain),
      .gain_valid(gain_valid)
  );

  always #(HALF) clk = ~clk;

  // Thermometer words by ones count, ones at the low bits. A bubble swaps the top one
  // with the zero above it, which keeps the count. Bubbles stop below 15 ones, so the
  // 15-bit flash word keeps its count too.
  logic [15:0] plain[17];
  logic [15:0] bubbled[17];

  initial begin
    for (int count = 0; count <= 16; count++) begin
      plain[count]   = 16'((32'd1 << count) - 1);
      bubbled[count] = plain[count];
      if (count > 0 && count < 15) bubbled[count] = plain[count] ^ (16'd3 << (count - 1));
    end
  end

  string       path;
  int          file;
  int          rows;
  int          mismatches = 0;
  int          unknown = 0;
  int          accepted = 0;
  logic [16:0] current, previous;
  logic [31:0] want, due1, due2, due3;
  logic [30:0] outputs;

  // count X and Z bits on the outputs
  task automatic check_known();
    outputs = {dither, gain_valid, gain, over_range, code};
    if (^outputs === 1'bx)
      for (int i = 0; i < 31; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
  endtask

  task automatic report(input int row, input string name, input logic [15:0] want, input logic [15:0] got);
    mismatches++;
    if (mismatches <= REPORTED) $display("mismatch row %0d %s expected %h got %h", row, name, want, got);
  endtask

  // compare one row of outputs, whose expected word is code, over_range, gain, gain_valid, dither
  task automatic compare(input int row, input logic [31:0] want);
    if ({dither, gain_valid, gain, over_range, code} === want[30:0]) return;
    if (code !== want[11:0]) report(row, "code", 16'(want[11:0]), 16'(code));
    if (over_range !== want[12]) report(row, "over_range", 16'(want[12]), 16'(over_range));
    if (gain !== want[28:13]) report(row, "gain", want[28:13], gain);
    if (gain_valid !== want[29]) report(row, "gain_valid", 16'(want[29]), 16'(gain_valid));
    if (dither !== want[30]) report(row, "dither", 16'(want[30]), 16'(dither));
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "calibration_tb: no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "calibration_tb: cannot open %s", path);
    if ($fscanf(file, "%d\n", rows) != 1 || rows < 1) $fatal(1, "calibration_tb: no row count in %s", path);

    // check the reset outputs before the first edge, with the clock running
    repeat (2) begin
      @(negedge clk);
      check_known();
      if (code !== 12'd0) report(-1, "code", 16'd0, 16'(code));
      if (over_range !== 1'b0) report(-1, "over_range", 16'd0, 16'(over_range));
      if (gain !== 16'h4000) report(-1, "gain", 16'h4000, gain);
      if (gain_valid !== 1'b0) report(-1, "gain_valid", 16'd0, 16'(gain_valid));
    end
    #(100.0) rst_n = 1'b1;

    // Conversion n starts at rising edge n. Its d1 settles after the next falling edge,
    // d2 after rising edge n+1 and d3 after the falling edge that follows, and its
    // outputs are read after rising edge n+3.
    for (int n = 0; n < rows + LATENCY; n++) begin
      @(posedge clk);
      previous = current;
      if (n < rows && $fscanf(file, "%h %h\n", current, want) != 2)
        $fatal(1, "calibration_tb: row %0d of %s is garbled", n, path);
      if (n >= 1) d2 <= #(SETTLE) previous[15] ? bubbled[previous[9:5]] : plain[previous[9:5]];

      @(negedge clk);
      check_known();
      if (n >= LATENCY) compare(n - LATENCY, due3);
      if (due2[31] && dut.accept) begin
        accepted++;
        $display("accepted row %0d gain %h", n - 2, dut.estimate);
      end
      due3 = due2;
      due2 = due1;
      due1 = n < rows ? want : '0;
      d1 <= #(SETTLE) current[14] ? bubbled[current[4:0]] : plain[current[4:0]];
      if (n >= 1) d3 <= #(SETTLE) 15'(previous[16] ? bubbled[previous[13:10]] : plain[previous[13:10]]);
      if (n % 1000000 == 999999) $display("row %0d of %0d", n + 1, rows);
    end

    $display("rows = %0d", rows);
    $display("mismatches = %0d", mismatches);
    $display("unknown_outputs = %0d", unknown);
    $display("accepted = %0d", accepted);
    $finish;
  end

endmodule
