// Logic and model self-checking bench
`timescale 1ns / 1ps

module tb_logic;

  localparam realtime PERIOD = 4.0;
  localparam realtime GUARD = 0.2;
  localparam int SWITCHED = 30;
  localparam real UNIT = 15.69e-6;
  localparam real TOLERANCE = 1e-3 * UNIT;

  logic        clk = 1'b0;
  logic        en = 1'bx;
  logic        fmt = 1'b0;
  logic [7:0]  data = 8'bx;
  logic [29:0] out_vec;
  real         v_outp, v_outn, i_diff;

  tansy_logic dut (.in_vec({fmt, en, clk, data}), .out_vec(out_vec));
  tansy_model model (.clk(clk), .en(en), .tm(out_vec[29:15]), .tl(out_vec[14:0]),
                     .v_outp(v_outp), .v_outn(v_outn), .i_diff(i_diff));

  always #(PERIOD / 2) clk = ~clk;

  // Q2 order from its record; nominal source currents
  int  order [15];
  real current [SWITCHED];
  int  checks = 0, failures = 0;

  task automatic read_order(input string path);
    int file, count;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic: cannot open order file %0s", path);
    for (count = 0; count < 15 && $fscanf(file, "%d", order[count]) == 1; count++);
    $fclose(file);
    if (count != 15) $fatal(1, "logic: order file %0s holds %0d entries, not 15", path, count);
  endtask

  // Lines {tm, tl} for one code: MSB thermometer index i drives source order[i]
  function automatic logic [29:0] lines_of(input logic [7:0] code);
    logic [14:0] msb, lsb;
    msb = '0;
    lsb = '0;
    for (int index = 0; index < 15; index++) begin
      if (code[7:4] > index) msb[order[index]] = 1'b1;
      if (code[3:0] > index) lsb[index] = 1'b1;
    end
    return {msb, lsb};
  endfunction

  // Differential current of the switch state: tm[k] is source k, tl[k] is source 15 + k
  function automatic real current_of(input logic [29:0] lines);
    real sum;
    sum = 0.0;
    for (int k = 0; k < 15; k++) begin
      sum += lines[15 + k] ? current[k] : -current[k];
      sum += lines[k] ? current[15 + k] : -current[15 + k];
    end
    return sum;
  endfunction

  // Offset-binary code of an input word: two's complement is shifted up by half the range
  function automatic logic [7:0] offset_of(input logic [7:0] value, input logic format);
    return format ? 8'($signed(value) + 128) : value;
  endfunction

  // Reference pipeline: input register, output register, switches
  logic [7:0] reference_code = 8'd0;
  logic [7:0] reference_lines = 8'd0;
  logic [7:0] reference_switches = 8'd0;
  int         rises_enabled = 0;

  always @(posedge clk) begin
    if (en !== 1'b1) begin
      reference_lines <= 8'd0;
      reference_code <= 8'd0;
    end else begin
      // reset releases on the second rise after EN rises; the third samples D
      reference_lines <= (rises_enabled >= 2) ? reference_code : 8'd0;
      reference_code <= (rises_enabled >= 2) ? offset_of(data, fmt) : 8'd0;
      rises_enabled <= rises_enabled + 1;
    end
  end

  always @(negedge en) begin
    reference_lines <= 8'd0;
    reference_code <= 8'd0;
    rises_enabled <= 0;
  end

  always @(negedge clk) reference_switches <= reference_lines;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("logic: FAIL at %0.3f ns: %0s", $realtime, what);
  endtask

  // Clock gates: past the EN fall no gated clock rise and no register change until EN rises
  realtime en_fell_at = 0.0;
  int      gated_rises = 0;
  always @(negedge en) en_fell_at = $realtime;
  wire [4:0] gated_clocks = {dut.code_clk, dut.msb_low_clk, dut.msb_high_clk, dut.lsb_low_clk,
                             dut.lsb_high_clk};
  for (genvar gate = 0; gate < 5; gate++) begin : gate_checks
    always @(posedge gated_clocks[gate]) begin
      gated_rises++;
      if (en === 1'b0) fail($sformatf("gated clock %0d rose with EN low", gate));
    end
  end
  always @(dut.code or dut.msb_lines or dut.lsb_lines or dut.enable_sync) begin
    if (en === 1'b0 && $realtime > en_fell_at) fail("a register moved with EN low");
  end

  // Check the lines before each CLK fall, and the current before and after it
  task automatic check_current(input string when);
    real want;
    want = (en === 1'b1) ? current_of(lines_of(reference_switches)) : 0.0;
    checks++;
    if (!(i_diff > want - TOLERANCE && i_diff < want + TOLERANCE))
      fail($sformatf("i_diff %.4f uA %0s the fall, want %.4f uA (code %0d, EN %b)",
                     i_diff * 1e6, when, want * 1e6, reference_switches, en));
  endtask

  initial begin
    @(posedge clk);
    forever begin
      #(PERIOD / 2 - GUARD);
      checks++;
      if (out_vec !== lines_of(reference_lines))
        fail($sformatf("lines %b, want %b (code %0d)", out_vec, lines_of(reference_lines), reference_lines));
      check_current("before");
      #(2 * GUARD);
      check_current("after");
      @(posedge clk);
    end
  end

  // Stimulus: one code a period, the same codes in every run
  `include "stimulus.svh"
  int seed = 20240613;

  task automatic enable_at(input logic level, input realtime after_rise);
    @(posedge clk);
    #(after_rise);
    en = level;
  endtask

  // Drop EN after one rise and raise it after another while codes run
  task automatic break_enable(input realtime low_at, input int periods, input realtime high_at);
    fork
      for (int n = 0; n < 24; n++) code_with_format(n == 2 ? ~fmt : fmt, 8'($random(seed)));
      begin
        enable_at(1'b0, low_at);
        repeat (periods) @(posedge clk);
        enable_at(1'b1, high_at);
      end
    join
  endtask

  initial begin
    string path;

    if (!$value$plusargs("order=%s", path)) $fatal(1, "logic: needs +order=FILE");
    read_order(path);
    for (int k = 0; k < SWITCHED; k++) current[k] = (k < 15) ? 16 * UNIT : UNIT;

    // Start from unknown state, EN low, then high at a CLK fall
    $display("logic: reset from unknown state");
    enable_at(1'b0, 1.0);
    repeat (3) code(8'd0);
    @(negedge clk);
    en = 1'b1;
    repeat (3) code(8'd0);

    // Every code up and down in offset binary, then in two's complement
    $display("logic: every code, 0 to 255 and back, offset binary");
    for (int value = 0; value < 256; value++) code(8'(value));
    for (int value = 255; value >= 0; value--) code(8'(value));
    $display("logic: every code, -128 to 127 and back, two's complement");
    for (int value = -128; value < 128; value++) code_with_format(1'b1, 8'(value));
    for (int value = 127; value >= -128; value--) code_with_format(1'b1, 8'(value));

    // Each nibble carry both ways, and full-scale steps, in both formats
    for (int format = 0; format < 2; format++) begin
      $display("logic: carries and full-scale steps, FMT %0d", format);
      for (int m = 0; m < 15; m++) begin
        code_with_format(1'(format), 8'(16 * m + 15 - 128 * format));
        code_with_format(1'(format), 8'(16 * m + 16 - 128 * format));
        code_with_format(1'(format), 8'(16 * m + 15 - 128 * format));
      end
      repeat (3) begin
        code_with_format(1'(format), 8'(-128 * format));
        code_with_format(1'(format), 8'(255 - 128 * format));
      end
    end

    // FMT changes with D held, so the sample at the change is 16 or 144 and nothing between
    $display("logic: format changes mid-stream");
    repeat (3) code_with_format(1'b0, 8'h10);
    repeat (3) code_with_format(1'b1, 8'h10);
    repeat (3) code_with_format(1'b0, 8'h10);
    for (int n = 0; n < 64; n++) code_with_format(1'(n % 2), 8'($random(seed)));

    // EN falls while CLK is high and rises while CLK is low, then the reverse, in both formats
    $display("logic: EN falling and rising mid-stream");
    code_with_format(1'b0, 8'd0);
    break_enable(0.9, 3, 2.7);
    break_enable(3.1, 2, 1.3);
    code_with_format(1'b1, 8'd0);
    break_enable(0.9, 3, 2.7);
    break_enable(3.1, 2, 1.3);
    code_with_format(1'b0, 8'd0);

    // Random codes
    $display("logic: 200 random codes");
    for (int n = 0; n < 200; n++) code(8'($random(seed)));
    repeat (3) code(8'd128);

    if (gated_rises < 1000) fail($sformatf("the gated clocks rose %0d times", gated_rises));
    $display("logic: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
