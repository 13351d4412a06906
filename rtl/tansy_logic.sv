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

  // standby clock gates
  // The kit's latch-based gate opens only while clk is low, so the release at a clk rise
  // gives its first full pulse one rise later, and a fall of en never cuts a pulse short.
  // Each gate drives at most 8 registers, and the flow builds no tree behind the line
  // registers' gates: one gate with a clock tree put three stages into the lines' clock path
  // and missed setup at slow.
  logic code_clk, msb_low_clk, msb_high_clk, lsb_low_clk, lsb_high_clk;
  sg13g2_lgcp_1 code_gate (.GCLK(code_clk), .CLK(clk), .GATE(reset_n));
  sg13g2_lgcp_1 msb_low_gate (.GCLK(msb_low_clk), .CLK(clk), .GATE(reset_n));
  sg13g2_lgcp_1 msb_high_gate (.GCLK(msb_high_clk), .CLK(clk), .GATE(reset_n));
  sg13g2_lgcp_1 lsb_low_gate (.GCLK(lsb_low_clk), .CLK(clk), .GATE(reset_n));
  sg13g2_lgcp_1 lsb_high_gate (.GCLK(lsb_high_clk), .CLK(clk), .GATE(reset_n));

  // input register, FMT with D
  // Two's complement enters as offset binary: the sign bit is inverted ahead of the register.
  logic [7:0] code;
  always_ff @(posedge code_clk or negedge reset_n) begin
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

  // output register, in groups of 8 and 7 behind their own gates
  logic [14:0] msb_lines, lsb_lines;
  always_ff @(posedge msb_low_clk or negedge reset_n) begin
    if (!reset_n) msb_lines[7:0] <= '0;
    else          msb_lines[7:0] <= msb_sources[7:0];
  end
  always_ff @(posedge msb_high_clk or negedge reset_n) begin
    if (!reset_n) msb_lines[14:8] <= '0;
    else          msb_lines[14:8] <= msb_sources[14:8];
  end
  always_ff @(posedge lsb_low_clk or negedge reset_n) begin
    if (!reset_n) lsb_lines[7:0] <= '0;
    else          lsb_lines[7:0] <= lsb_thermometer[7:0];
  end
  always_ff @(posedge lsb_high_clk or negedge reset_n) begin
    if (!reset_n) lsb_lines[14:8] <= '0;
    else          lsb_lines[14:8] <= lsb_thermometer[14:8];
  end

  assign out_vec = {msb_lines, lsb_lines};

endmodule
