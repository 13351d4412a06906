// tansy-steer real-number model
`timescale 1ns / 1fs

module tansy_model (
    input  logic        clk,
    input  logic        en,
    input  logic [14:0] tm,
    input  logic [14:0] tl,
    output real         v_outp,
    output real         v_outn,
    output real         i_diff
);

  localparam int MSB = 15;
  localparam int SWITCHED = 30;
  localparam int SOURCES = 31;
  localparam int REFERENCE = 30;
  localparam real NS = 1e-9;

  // circuit parameters, in volts, ohms, farads, amperes, siemens and seconds
  real vterm;
  real r_term;
  real c_out;
  real current [0:SOURCES-1];
  real conductance [0:SOURCES-1];
  real delay_on [0:SWITCHED-1];
  real delay_off [0:SWITCHED-1];

  // draw set: current of source k in draw d at d * SOURCES + k
  int  draws;
  real draw_current [];

  // steering state: side 1 puts a source on OUTP
  logic [SWITCHED-1:0] side;
  logic                enabled;
  logic                ready = 1'b0;
  logic                sampling = 1'b0;
  logic                settled_outputs = 1'b0;

  // Each output node obeys C du/dt = I - u / R - G u, with u its drop below VTERM and I, G the
  // current and conductance of the sources steered to it. Between events
  // u = S - A exp(-(t - t_ref) / tau), with S = R I / (1 + R G) and tau = R C. The cells'
  // conductance moves tau by less than a part per million, so it enters S alone.
  real tau;
  real sum_current_p, sum_current_n;
  real sum_conductance_p, sum_conductance_n;
  real settled_p, settled_n;
  real amplitude_p, amplitude_n;
  real time_reference;

  // exp(delay / tau) of each source's switching instant after the CLK fall
  real growth_on [0:SWITCHED-1];
  real growth_off [0:SWITCHED-1];

  // output samples after each CLK fall: offset in ns, exp(-offset / tau), and the sources
  // that switch before each sample (every instant lies before the last sample)
  real sample_offset [$];
  real sample_decay [$];
  logic [SWITCHED-1:0] before_on [$];
  logic [SWITCHED-1:0] before_off [$];
  bit                  any_before [$];
  int                  moving;

  event sampled;

  // nominal values: 15.69 uA units, no mismatch, no skew, ideal cells
  task automatic set_nominal;
    vterm = 3.3;
    r_term = 50.0;
    c_out = 2e-12;
    for (int k = 0; k < SOURCES; k++) begin
      current[k] = (k < MSB || k == REFERENCE) ? 16 * 15.69e-6 : 15.69e-6;
      conductance[k] = 0.0;
    end
    for (int k = 0; k < SWITCHED; k++) begin
      delay_on[k] = 0.0;
      delay_off[k] = 0.0;
    end
    draws = 0;
  endtask

  // kinds of circuit parameter in the file, numbered in this order, and their index counts
  localparam int KINDS = 7;

  function automatic int kind_of(input string name);
    string names [0:KINDS-1] = '{"vterm", "r_term", "c_out", "current", "conductance", "delay_on", "delay_off"};
    foreach (names[kind]) if (names[kind] == name) return kind;
    return -1;
  endfunction

  function automatic int size_of(input int kind);
    int sizes [0:KINDS-1] = '{1, 1, 1, SOURCES, SOURCES, SWITCHED, SWITCHED};
    return sizes[kind];
  endfunction

  // read a parameter file of lines "name index value"; every circuit parameter must be given
  task automatic read_parameters(input string path);
    int     file, fields, index, kind, missing;
    real    value;
    string  name, rest;
    reg [8*200:1] line;
    bit     seen [0:KINDS-1][0:SOURCES-1];
    bit     seen_draw [];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tansy_model: cannot open parameter file %0s", path);
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %d %f %s", name, index, value, rest);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 3) $fatal(1, "tansy_model: %0s: unreadable line '%0s'", path, line);
      kind = kind_of(name);
      if (kind >= 0) begin
        check_index(path, name, index, size_of(kind));
        seen[kind][index] = 1;
        case (kind)
          0: vterm = value;
          1: r_term = value;
          2: c_out = value;
          3: current[index] = value;
          4: conductance[index] = value;
          5: delay_on[index] = value;
          6: delay_off[index] = value;
        endcase
      end else if (name == "draws") begin
        check_index(path, name, index, 1);
        if (draws != 0 || value < 1) $fatal(1, "tansy_model: %0s: draws given twice or below 1", path);
        draws = int'(value);
        draw_current = new[draws * SOURCES];
        seen_draw = new[draws * SOURCES];
      end else if (name == "draw_current") begin
        check_index(path, name, index, draws * SOURCES);
        draw_current[index] = value;
        seen_draw[index] = 1;
      end else begin
        $fatal(1, "tansy_model: %0s: unknown parameter '%0s'", path, name);
      end
    end
    $fclose(file);

    // require every circuit parameter and every draw
    missing = 0;
    foreach (seen[j, k]) missing += k < size_of(j) && !seen[j][k];
    foreach (seen_draw[k]) missing += !seen_draw[k];
    if (missing != 0) $fatal(1, "tansy_model: %0s lacks %0d parameters", path, missing);
    if (r_term <= 0 || c_out <= 0)
      $fatal(1, "tansy_model: %0s: r_term and c_out must be positive", path);
  endtask

  task automatic check_index(input string path, input string name, input int index, input int count);
    if (index < 0 || index >= count)
      $fatal(1, "tansy_model: %0s: %0s index %0d outside 0..%0d", path, name, index, count - 1);
  endtask

  // take the source currents of one draw of the set
  task automatic use_draw(input int draw);
    if (draw < 0 || draw >= draws)
      $fatal(1, "tansy_model: draw %0d of a set of %0d", draw, draws);
    for (int k = 0; k < SOURCES; k++) current[k] = draw_current[draw * SOURCES + k];
    resum();
  endtask

  // Samples bracket each group of switching instants (instants closer than 10 ps form a group),
  // then follow at 0.8, 2, 3.5 and 6 tau after the last. The waveform between samples is read
  // as straight lines, which shortens the skew between early and late sources a little;
  // +fine_grid takes a sample every 2 ps across the instants and 0.2 tau steps to 12 tau.
  task automatic set_sampling;
    real instant [0:2*SWITCHED-1];
    real last, swap;
    logic [SWITCHED-1:0] placed_on, placed_off;
    bit fine;

    fine = $test$plusargs("fine_grid");
    tau = r_term * c_out;
    for (int k = 0; k < SWITCHED; k++) begin
      instant[2 * k] = delay_on[k];
      instant[2 * k + 1] = delay_off[k];
      growth_on[k] = $exp(delay_on[k] / tau);
      growth_off[k] = $exp(delay_off[k] / tau);
    end

    // sort the instants, then bracket each group that a gap over 10 ps opens
    for (int i = 1; i < 2 * SWITCHED; i++)
      for (int j = i; j > 0 && instant[j - 1] > instant[j]; j--) begin
        swap = instant[j];
        instant[j] = instant[j - 1];
        instant[j - 1] = swap;
      end
    last = instant[2 * SWITCHED - 1];
    if (fine) begin
      for (real offset = instant[0]; offset < last + 2e-12; offset += 2e-12)
        sample_offset.push_back(offset);
      for (int m = 1; m <= 60; m++) sample_offset.push_back(sample_offset[$] + 0.2 * tau);
    end else begin
      sample_offset.push_back(instant[0]);
      for (int i = 1; i < 2 * SWITCHED; i++)
        if (instant[i] > instant[i - 1] + 10e-12) begin
          sample_offset.push_back(instant[i - 1] + 1e-15);
          sample_offset.push_back(instant[i]);
        end
      sample_offset.push_back(last + 1e-15);
      sample_offset.push_back(last + 0.8 * tau);
      sample_offset.push_back(last + 2.0 * tau);
      sample_offset.push_back(last + 3.5 * tau);
      sample_offset.push_back(last + 6.0 * tau);
    end

    // sort the sources into the gaps between samples
    placed_on = '0;
    placed_off = '0;
    foreach (sample_offset[j]) begin
      logic [SWITCHED-1:0] on_mask, off_mask;
      on_mask = '0;
      off_mask = '0;
      for (int k = 0; k < SWITCHED; k++) begin
        on_mask[k] = !placed_on[k] && delay_on[k] < sample_offset[j];
        off_mask[k] = !placed_off[k] && delay_off[k] < sample_offset[j];
      end
      placed_on |= on_mask;
      placed_off |= off_mask;
      before_on.push_back(on_mask);
      before_off.push_back(off_mask);
      any_before.push_back((on_mask | off_mask) != 0);
      sample_decay.push_back($exp(-sample_offset[j] / tau));
      sample_offset[j] = sample_offset[j] / NS;
    end
  endtask

  // settled drops, S = R I / (1 + R G), and the differential current they carry
  task settle;
    settled_p = r_term * sum_current_p / (1.0 + r_term * sum_conductance_p);
    settled_n = r_term * sum_current_n / (1.0 + r_term * sum_conductance_n);
    i_diff = (settled_p - settled_n) / r_term;
  endtask

  // move t_ref to now
  task rebase;
    real decay;
    decay = $exp(-($realtime - time_reference) * NS / tau);
    amplitude_p *= decay;
    amplitude_n *= decay;
    time_reference = $realtime;
  endtask

  // node sums from the steering state, at once
  task automatic resum;
    real old_p, old_n;
    rebase();
    old_p = settled_p;
    old_n = settled_n;
    sum_current_p = 0.0;
    sum_current_n = 0.0;
    sum_conductance_p = 0.0;
    sum_conductance_n = 0.0;
    if (enabled) begin
      for (int k = 0; k < SWITCHED; k++) begin
        if (side[k]) begin
          sum_current_p += current[k];
          sum_conductance_p += conductance[k];
        end else begin
          sum_current_n += current[k];
          sum_conductance_n += conductance[k];
        end
      end
    end
    settle();
    amplitude_p += settled_p - old_p;
    amplitude_n += settled_n - old_n;
  endtask

  // move one source to the other output at its own instant, growth = exp((t - t_ref) / tau);
  // A takes the step of S, so that u stays continuous
  task steer(input int k, input real sign, input real growth);
    real step, new_p, new_n;
    side[k] = (sign > 0.0);
    if (enabled) begin
      step = sign * current[k];
      sum_current_p += step;
      sum_current_n -= step;
      step = sign * conductance[k];
      sum_conductance_p += step;
      sum_conductance_n -= step;
      new_p = r_term * sum_current_p / (1.0 + r_term * sum_conductance_p);
      new_n = r_term * sum_current_n / (1.0 + r_term * sum_conductance_n);
      amplitude_p += (new_p - settled_p) * growth;
      amplitude_n += (new_n - settled_n) * growth;
      settled_p = new_p;
      settled_n = new_n;
    end
  endtask

  // move every source of two sets, lowest index first
  task move(input logic [SWITCHED-1:0] to_p, input logic [SWITCHED-1:0] to_n);
    while (to_p != 0) begin
      moving = $clog2(to_p & -to_p);
      steer(moving, 1.0, growth_on[moving]);
      to_p &= to_p - 1;
    end
    while (to_n != 0) begin
      moving = $clog2(to_n & -to_n);
      steer(moving, -1.0, growth_off[moving]);
      to_n &= to_n - 1;
    end
    i_diff = (settled_p - settled_n) / r_term;
  endtask

  // parameters at time zero, from +params=FILE or nominal; +settled_outputs skips the
  // output grid for static records
  initial begin
    string path;
    set_nominal();
    if ($value$plusargs("params=%s", path)) read_parameters(path);
    settled_outputs = $test$plusargs("settled_outputs");
    set_sampling();
    side = '0;
    enabled = (en === 1'b1);
    time_reference = $realtime;
    settled_p = 0.0;
    settled_n = 0.0;
    resum();

    // start settled
    amplitude_p = 0.0;
    amplitude_n = 0.0;
    v_outp = vterm - settled_p;
    v_outn = vterm - settled_n;
    ready = 1'b1;
  end

  // enable: the bias turns every source on or off
  always @(en) begin
    if (ready) begin
      enabled = (en === 1'b1);
      resum();
    end
  end

  // switches take their lines on the CLK fall; an unknown line counts as low
  logic [SWITCHED-1:0] lines;
  assign lines = {tl, tm};

  function automatic logic [SWITCHED-1:0] known_high(input logic [SWITCHED-1:0] value);
    for (int k = 0; k < SWITCHED; k++) known_high[k] = (value[k] === 1'b1);
  endfunction

  // one period: each source moves at its own instant, outputs on a grid that repeats
  always @(negedge clk) begin
    logic [SWITCHED-1:0] wanted, to_p, to_n;
    real elapsed;
    if (sampling)
      $fatal(1, "tansy_model: CLK fell %0.3f ns after the last fall, before the last sample",
             $realtime - time_reference);
    rebase();
    wanted = $isunknown(lines) ? known_high(lines) : lines;
    to_p = wanted & ~side;
    to_n = side & ~wanted;

    // static records: every source at once, outputs at their settled levels
    if (settled_outputs) begin
      move(to_p, to_n);
      amplitude_p = 0.0;
      amplitude_n = 0.0;
      v_outp = vterm - settled_p;
      v_outn = vterm - settled_n;
    end else begin
      sampling = 1'b1;
      elapsed = 0.0;
      foreach (sample_offset[j]) begin
        if (any_before[j]) move(to_p & before_on[j], to_n & before_off[j]);
        #(sample_offset[j] - elapsed);
        elapsed = sample_offset[j];
        v_outp = vterm - (settled_p - amplitude_p * sample_decay[j]);
        v_outn = vterm - (settled_n - amplitude_n * sample_decay[j]);
        -> sampled;
      end
      sampling = 1'b0;
    end
  end

endmodule
