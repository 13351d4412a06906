// Logic reset from unknown state
`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 4.0;

  logic        clk = 1'b0;
  logic        en = 1'bx;
  logic        fmt = 1'bx;
  logic [7:0]  data = 8'bx;
  logic [29:0] out_vec;
  bit          reset_seen = 1'b0;
  int          checks = 0, unknown = 0, unknown_before = 0;

  tansy_logic dut (.in_vec({fmt, en, clk, data}), .out_vec(out_vec));

  always #(PERIOD / 2) clk = ~clk;

  // Count unknown output bits eight times a period, apart before the first reset
  initial begin
    forever begin
      #(PERIOD / 8);
      for (int bit_index = 0; bit_index < 30; bit_index++) begin
        if (out_vec[bit_index] !== 1'b0 && out_vec[bit_index] !== 1'b1) begin
          if (reset_seen) unknown++;
          else unknown_before++;
        end
      end
      if (reset_seen) checks++;
    end
  end

  `include "stimulus.svh"

  initial begin
    real low_at, high_at;
    int seed;

    // Take the EN edges' places in the period, in ns after a CLK rise
    if (!$value$plusargs("low=%f", low_at) || !$value$plusargs("high=%f", high_at)) begin
      $display("reset: needs +low=NS and +high=NS");
      $fatal(1);
    end
    seed = 20240613;

    // Leave every register unknown for two periods with the clock running
    repeat (2) @(posedge clk);

    // Pull EN low with D and FMT unknown, then raise it
    #(low_at);
    en = 1'b0;
    reset_seen = 1'b1;
    $display("reset: EN low at %0.3f ns, %0d unknown output samples before", $realtime, unknown_before);
    repeat (3) @(posedge clk);
    #(high_at);
    en = 1'b1;
    data = 8'd0;
    fmt = 1'b0;
    $display("reset: EN high at %0.3f ns", $realtime);

    // Run codes in both formats, drop EN for two periods, and run again
    for (int n = 0; n < 16; n++) code_with_format(1'(n / 4), 8'($random(seed)));
    @(posedge clk);
    #(high_at);
    en = 1'b0;
    repeat (2) @(posedge clk);
    #(low_at);
    en = 1'b1;
    for (int n = 0; n < 16; n++) code_with_format(1'(n % 3 == 0), 8'($random(seed)));

    $display("reset: %0d checks, %0d unknown, %0d unknown before reset", checks, unknown, unknown_before);
    $finish(0);
  end

endmodule
