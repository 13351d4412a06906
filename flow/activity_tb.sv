// Routed logic on the k = 13 tone, running or in standby
`timescale 1ns / 1ps

module activity_tb;

`include "q2_map.svh"

  localparam realtime PERIOD = 4.0;
  localparam int TONE = 128;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        fmt = 1'b0;
  bit          standby;
  logic [7:0]  data = 8'd0;
  logic [29:0] out_vec;
  logic [7:0]  codes [TONE];
  logic [7:0]  sampled [2] = '{8'd0, 8'd0};
  int          checks = 0, mismatches = 0;

  tansy_logic dut (.in_vec({fmt, en, clk, data}), .out_vec(out_vec));

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [29:0] expected(input logic [7:0] code);
    logic [14:0] msb, lsb;
    msb = '0;
    lsb = '0;
    for (int index = 0; index < 15; index++) begin
      msb[q2_source(4'(index))] = (code[7:4] > index);
      lsb[index] = (code[3:0] > index);
    end
    return {msb, lsb};
  endfunction

  // Set one code at a CLK fall, after checking the lines of the code two falls back, or every
  // line low in standby
  task automatic step(input logic [7:0] code);
    @(negedge clk);
    checks++;
    if (out_vec !== (standby ? 30'd0 : expected(sampled[1]))) begin
      mismatches++;
      if (mismatches <= 10) $display("activity: lines %b at %0t, want code %0d", out_vec, $time, sampled[1]);
    end
    sampled[1] = sampled[0];
    sampled[0] = code;
    data = code;
  endtask

  initial begin
    string codes_file, vcd_file;
    int file, count;

    // Read one period of the tone, a code a line
    if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("vcd=%s", vcd_file)) begin
      $display("activity: needs +codes=FILE and +vcd=FILE");
      $fatal(1);
    end
    file = $fopen(codes_file, "r");
    if (file == 0) begin
      $display("activity: cannot open %s", codes_file);
      $fatal(1);
    end
    for (count = 0; count < TONE && $fscanf(file, "%d", codes[count]) == 1; count++);
    $fclose(file);
    if (count != TONE) begin
      $display("activity: %s holds %0d codes, not %0d", codes_file, count, TONE);
      $fatal(1);
    end

    // Release reset at a CLK fall and fill the pipeline, or hold EN low for standby
    standby = $test$plusargs("standby");
    repeat (2) @(negedge clk);
    en = !standby;
    repeat (3) step(8'd0);

    // Run the tone once to settle, then once more into the VCD
    for (int n = 0; n < TONE; n++) step(codes[n]);
    $display("activity: recording %0d periods from %0t%0s", TONE, $time, standby ? " with EN low" : "");
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    for (int n = 0; n < TONE; n++) step(codes[n]);
    $dumpall;

    $display("activity: %0d checks, %0d mismatches", checks, mismatches);
    $finish(0);
  end

endmodule
