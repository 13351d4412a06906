// tansy-steer logic: registers, thermometer decoders, Q2 map
`timescale 1ns / 1ps

module tansy_logic (
    input  logic [10:0] in_vec,   // {fmt, en, clk, d[7:0]}
    output logic [29:0] out_vec   // {tm[14:0], tl[14:0]}
);

`include "q2_map.svh"

  logic       clk, en, fmt;
  logic [7:0] data_in;
  assign {fmt, en, clk, data_in} = in_vec;

  // reset synchroniser on the free clock: asserts with en low, releases on the second clk rise
  logic [1:0] enable_sync;
  logic       reset_n;
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end
  assign reset_n = enable_sync[1];

  // standby clock gate
  // The kit's latch-based gate opens only while clk is low, so the release at a clk rise
  // gives its first full pulse one rise later, and a fall of en never cuts a pulse short.
  logic gated_clk;
  sg13g2_lgcp_1 clock_gate (.GCLK(gated_clk), .CLK(clk), .GATE(reset_n));

  // input register, FMT with D
  // Two's complement enters as offset binary: the sign bit is inverted ahead of the register.
  logic [7:0] code;
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) code <= '0;
    else          code <= {data_in[7] ^ fmt, data_in[6:0]};
  end

  // thermometer decoders
  logic [14:0] msb_thermometer, lsb_thermometer;
  dec4to15 msb_decoder (.binary(code[7:4]), .thermometer(msb_thermometer));
  dec4to15 lsb_decoder (.binary(code[3:0]), .thermometer(lsb_thermometer));

  // Q2 map: thermometer index i drives MSB source q2_source(i)
  logic [14:0] msb_sources;
  always_comb begin
    msb_sources = '0;
    for (int index = 0; index < 15; index++) begin
      msb_sources[q2_source(4'(index))] = msb_thermometer[index];
    end
  end

  // output register
  logic [14:0] msb_lines, lsb_lines;
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      msb_lines <= '0;
      lsb_lines <= '0;
    end else begin
      msb_lines <= msb_sources;
      lsb_lines <= lsb_thermometer;
    end
  end

  assign out_vec = {msb_lines, lsb_lines};

endmodule
