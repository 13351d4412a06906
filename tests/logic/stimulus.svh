// Stimulus of the logic benches

// Set one code a period, at the CLK fall
task automatic code(input logic [7:0] value);
  @(negedge clk);
  data = value;
endtask
