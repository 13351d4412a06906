// Kit clock gate sg13g2_lgcp_1 for simulation
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    output logic GCLK,
    input  logic CLK,
    input  logic GATE
);

  // Follow GATE while CLK is low
  // The latch is clocked through an inverter, as in the kit's model, so that a GATE change in
  // the time step of a CLK rise still passes. An unknown CLK keeps the latch only where GATE
  // agrees with it, as the kit's latch primitive does.
  logic clk_inverted, enable;
  assign clk_inverted = ~CLK;
  always @(clk_inverted or GATE) begin
    if (clk_inverted === 1'b1) enable = GATE;
    else if (clk_inverted !== 1'b0 && enable !== GATE) enable = 1'bx;
  end

  assign GCLK = CLK & enable;

endmodule
