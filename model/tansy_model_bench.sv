// tansy-steer model bench: a code record through the logic's decoding into the model
`timescale 1ns / 1fs

module tansy_model_bench;

  logic        clk = 1'b0;
  logic        en = 1'b1;
  logic [7:0]  data = '0;
  logic [7:0]  code = '0;
  logic [29:0] lines = '0;
  real         v_outp, v_outn, i_diff;

  tansy_model dut (.clk(clk), .en(en), .tm(lines[29:15]), .tl(lines[14:0]),
                   .v_outp(v_outp), .v_outn(v_outn), .i_diff(i_diff));

  // The logic runs once per code at time zero and its outputs are kept in a table, which the
  // two registers below read with the logic's own latency. Clocking the logic through 1000
  // draws would cost Icarus about 7 s more a tone record.
  logic        logic_clk = 1'b0;
  logic [7:0]  logic_data = '0;
  logic [29:0] logic_out;
  logic [29:0] decoded [0:255];

  tansy_logic logic_block (.in_vec({1'b0, 1'b1, logic_clk, logic_data}), .out_vec(logic_out));

  task automatic decode_codes;
    repeat (3) begin
      #1 logic_clk = 1'b1;
      #1 logic_clk = 1'b0;
    end
    for (int value = 0; value < 256; value++) begin
      logic_data = 8'(value);
      repeat (2) begin
        #1 logic_clk = 1'b1;
        #1 logic_clk = 1'b0;
      end
      if ($isunknown(logic_out)) $fatal(1, "bench: the logic gives unknown lines for code %0d", value);
      decoded[value] = logic_out;
    end
  endtask

  // input register and output register, both on the CLK rise
  always @(posedge clk) begin
    lines <= decoded[code];
    code <= data;
  end

  int    output_file;
  int    draw = 0;
  bit    waveform;
  real   base = 0.0;
  int    codes [$];

  // read a record of one code a line; lines starting with # are its header
  task automatic read_codes(input string path);
    int    file, value;
    string word;
    reg [8*200:1] line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bench: cannot open code record %0s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d", value) != 1 || value < 0 || value > 255)
        $fatal(1, "bench: %0s: '%0s' is not a code", path, line);
      codes.push_back(value);
    end
    $fclose(file);
    if (codes.size() == 0) $fatal(1, "bench: %0s holds no codes", path);
  endtask

  // waveform: every output sample of the model, times from the start of its draw
  always @(dut.sampled)
    if (waveform) $fwrite(output_file, "%.6f %.9f %.9f\n", $realtime - base, v_outp, v_outn);

  // settled current at each CLK rise, two rises after its code was sampled
  always @(posedge clk)
    if (!waveform) $fwrite(output_file, "%.6f %.9e\n", $realtime - base, i_diff);

  initial begin
    string codes_path, output_path, mode;
    real   period, t0;
    int    draws;

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "bench: no +codes=FILE");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "bench: no +out=FILE");
    if (!$value$plusargs("period_ns=%f", period) || period <= 0) $fatal(1, "bench: no +period_ns");
    if (!$value$plusargs("t0_ns=%f", t0) || t0 < period)
      $fatal(1, "bench: no +t0_ns of a period or more");
    if (!$value$plusargs("draws=%d", draws)) draws = 0;
    if (!$value$plusargs("mode=%s", mode)) mode = "waveform";
    if (mode != "waveform" && mode != "settled") $fatal(1, "bench: +mode=%0s", mode);
    waveform = (mode == "waveform");
    read_codes(codes_path);
    decode_codes();
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "bench: cannot write %0s", output_path);

    // each draw runs the record from its own time zero; CLK rise k samples code k at t0 + k T
    for (draw = 0; draw < (draws > 0 ? draws : 1); draw++) begin
      #(period);
      base = $realtime;
      if (draws > 0) dut.use_draw(draw);
      #(t0 - period / 2);
      foreach (codes[k]) begin
        data = 8'(codes[k]);
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
      end

      // run the pipeline out: the last code reaches the switches 1.5 periods after its rise
      repeat (2) begin
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
      end
      if ((draw + 1) % 100 == 0) $display("bench: %0d draws done", draw + 1);
    end

    // let the last draw's samples after its final fall out
    #(period);
    $fclose(output_file);
    $finish;
  end

endmodule
