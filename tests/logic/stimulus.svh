// Stimulus of the logic benches

// Set one code a period, at the CLK fall
task automatic code(input logic [7:0] value);
  @(negedge clk);
  data = value;
endtask

// Set one code and its format together, at the CLK fall
task automatic code_with_format(input logic format, input logic [7:0] value);
  @(negedge clk);
  fmt = format;
  data = value;
endtask
