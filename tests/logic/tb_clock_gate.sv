// Clock gate against a reference of its cell
`timescale 1ns / 1ps

module tb_clock_gate;

  logic clk = 1'b0;
  logic gate = 1'b0;
  wire  gated_clk;
  int   seed = 20240613;

  sg13g2_lgcp_1 dut (.GCLK(gated_clk), .CLK(clk), .GATE(gate));

  // Pick 0, 1 or sometimes x
  function automatic logic level(input int draw);
    return (draw % 16 == 0) ? 1'bx : 1'(draw % 2);
  endfunction

  // Move CLK or GATE or both each nanosecond and print the three levels after each move
  initial begin
    for (int step = 0; step < 4000; step++) begin
      case ($unsigned($random(seed)) % 3)
        0: clk = level($unsigned($random(seed)));
        1: gate = level($unsigned($random(seed)));
        default: {clk, gate} = {level($unsigned($random(seed))), level($unsigned($random(seed)))};
      endcase
      #0.5 $display("gate: %b %b %b", clk, gate, gated_clk);
      #0.5;
    end
    $display("gate: done");
    $finish(0);
  end

endmodule
