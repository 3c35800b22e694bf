// Recorded converter codes through the correction

`timescale 1ns / 1ps

module replay_tb;

  localparam realtime HALF = 250.0;
  localparam realtime SETTLE = 20.0;
  localparam int LATENCY = 3;
  localparam int LIMIT = 4096;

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

  calibration dut (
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

  // run the design's divider apart on the recorded gain
  logic        start = 1'b0;
  logic [15:0] recorded;
  wire  [19:0] inverse;
  wire         dividing;

  reciprocal u_reference (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (start),
      .divisor(recorded),
      .value  (inverse),
      .busy   (dividing)
  );

  always #(HALF) clk = ~clk;

  string       path;
  int          file;
  int          rows;
  logic [15:0] word1[LIMIT];
  logic [15:0] word2[LIMIT];
  logic [14:0] word3[LIMIT];
  logic        sign[LIMIT];
  logic [15:0] read1, read2;
  logic [14:0] read3;
  int          read_sign;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "replay_tb: no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "replay_tb: cannot open %s", path);
    if ($fscanf(file, "%d %h\n", rows, recorded) != 2 || rows < 1 || rows > LIMIT)
      $fatal(1, "replay_tb: bad first line in %s", path);
    for (int n = 0; n < rows; n++) begin
      if ($fscanf(file, "%h %h %h %d\n", read1, read2, read3, read_sign) != 4)
        $fatal(1, "replay_tb: row %0d of %s is garbled", n, path);
      word1[n] = read1;
      word2[n] = read2;
      word3[n] = read3;
      sign[n]  = read_sign[0];
    end

    // form the reciprocal, then hold it and the gain in the design
    #(100.0) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (dividing) @(negedge clk);
    force dut.gain = recorded;
    force dut.u_reciprocal.value = inverse;

    // drive the recorded r in place of the PRBS, with the converter's timing
    for (int n = 0; n < rows + LATENCY; n++) begin
      @(posedge clk);
      if (n >= 1 && n - 1 < rows) d2 <= #(SETTLE) word2[n - 1];
      #(SETTLE) if (n < rows) force dut.dither = sign[n];
      @(negedge clk);
      if (n >= LATENCY) $display("replay %0d %h", n - LATENCY, {3'b000, over_range, code});
      if (n < rows) d1 <= #(SETTLE) word1[n];
      if (n >= 1 && n - 1 < rows) d3 <= #(SETTLE) word3[n - 1];
    end
    $finish;
  end

endmodule
