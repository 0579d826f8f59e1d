// penbolo channel, real-number model
//
// One readout unit with its column blocks, as the equations of the channel:
//
//   mirrored bias   i_m    = gain(i_bias) * i_bias            while the bolometer is selected
//   held sink       i_sink = sink(code) + sink_pedestal       sampled while supp is high
//   net current     i_net  = i_m + i_signal - i_sink
//   node            v_int  = v_reset                          while rst is high
//                   dv_int/dt = i_net / c_eff,  v_floor <= v_int <= v_ceiling
//   column line     v_col  = follower_gain * v_int + follower_offset
//   comparator      dec    = (v_col - v_col at the end of az) > cmp_offset, on the rising clk edge
//
// gain(i_bias) interpolates the mirror gain measured at a few bias levels, and sink(code) is a
// table over every code. model/fit.py writes every parameter from block simulations of the
// transistors at one corner and mismatch sample.
//
// Between input changes the net current is constant, so the node is a clamped straight line
// from the last change: the model keeps that line and evaluates it exactly, with no time step.

`timescale 1ns / 1ps

module penbolo_channel (
    input  real        i_bias,    // bias current of the selected bolometer, A
    input  real        i_signal,  // signal current, A (positive raises the node)
    input  logic       sel,       // bolometer selected: its mirrored bias reaches the node
    input  logic       rst,       // reset: node held at the reset level
    input  logic       supp,      // VSupp sample: the sink follows the code while high, holds after
    input  logic [9:0] code,      // VSupp code
    input  logic       az,        // comparator samples the column line while high
    input  logic       clk,       // comparator decides on the rising edge
    output real        v_int,     // integration node, V
    output real        v_col,     // column line, V
    output logic       dec        // 1: the column line rose by more than the offset since its sample
);

  localparam int CODES = 1024;
  localparam int MAX_GAINS = 16;

  // Time from the end of the comparator's sample (az falling) to its decision (clk rising) in
  // the search schedule of the channel: az ends 1 us after reset and clk rises 250 us after it.
  parameter real DECIDE_S = 249e-6;

  // fitted parameters
  real sink_table[CODES];         // sink at each code with its sample switch closed, A
  real sink_pedestal;             // extra sink once the sample switch opens, A
  real gain_bias[MAX_GAINS];      // bias levels of the mirror gain table, A
  real gain_value[MAX_GAINS];     // mirror output over bolometer bias at those levels
  int  gain_points;
  real c_eff;                     // effective integration capacitance, F
  real v_reset;                   // node just after the reset opens, V
  real v_ceiling;                 // highest node level, V
  real v_floor;                   // lowest node level, V
  real follower_gain;             // column line over node
  real follower_offset;           // column line at a node of 0 V, V
  real cmp_offset;                // comparator input offset, V
  bit  loaded = 0;

  // state
  real i_held;                    // sink held at the last sample, A
  real v_start;                   // node at the last input change, V
  realtime t_start;               // time of the last input change, ns
  real v_sample;                  // column line held by the comparator's sample, V

  // ---- parameter file -------------------------------------------------------------------

  function automatic bit is_blank(input string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] != " " && line[k] != "\t" && line[k] != "\n" && line[k] != "\r") return 0;
    return 1;
  endfunction

  task automatic load(input string path);
    int fd, count, index;
    string line, name;
    real value, extra;
    int sink_seen;
    bit [7:0] scalar_seen = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters %s cannot be opened", path);
    for (int k = 0; k < CODES; k++) sink_table[k] = -1.0;
    gain_points = 0;
    sink_seen = 0;
    while ($fgets(line, fd)) begin
      if (is_blank(line) || line[0] == "#") continue;
      count = $sscanf(line, "%s %f %f", name, value, extra);
      if (name == "sink" && count == 3) begin
        index = $rtoi(value);
        if (index < 0 || index >= CODES || real'(index) != value)
          $fatal(1, "%s: sink code %f out of range", path, value);
        if (sink_table[index] < 0.0) sink_seen++;
        sink_table[index] = extra;
      end else if (name == "gain" && count == 3) begin
        if (gain_points == MAX_GAINS) $fatal(1, "%s: more than %0d gain points", path, MAX_GAINS);
        if (gain_points > 0 && value <= gain_bias[gain_points - 1])
          $fatal(1, "%s: gain points must rise in bias", path);
        gain_bias[gain_points] = value;
        gain_value[gain_points] = extra;
        gain_points++;
      end else if (count == 2) begin
        if (name == "sink_pedestal")        begin sink_pedestal = value;   scalar_seen[0] = 1; end
        else if (name == "c_eff")           begin c_eff = value;           scalar_seen[1] = 1; end
        else if (name == "v_reset")         begin v_reset = value;         scalar_seen[2] = 1; end
        else if (name == "v_ceiling")       begin v_ceiling = value;       scalar_seen[3] = 1; end
        else if (name == "v_floor")         begin v_floor = value;         scalar_seen[4] = 1; end
        else if (name == "follower_gain")   begin follower_gain = value;   scalar_seen[5] = 1; end
        else if (name == "follower_offset") begin follower_offset = value; scalar_seen[6] = 1; end
        else if (name == "cmp_offset")      begin cmp_offset = value;      scalar_seen[7] = 1; end
        else $fatal(1, "%s: unknown parameter in line: %s", path, line);
      end else begin
        $fatal(1, "%s: unreadable line: %s", path, line);
      end
    end
    $fclose(fd);
    if (sink_seen != CODES) $fatal(1, "%s: sink given at %0d of %0d codes", path, sink_seen, CODES);
    if (gain_points < 1) $fatal(1, "%s: no mirror gain", path);
    if (scalar_seen != 8'hff) $fatal(1, "%s: scalar parameters missing (given: %b)", path, scalar_seen);
    if (!(c_eff > 0.0)) $fatal(1, "%s: c_eff must be positive", path);
    if (!(v_floor < v_reset && v_reset < v_ceiling)) $fatal(1, "%s: reset level outside the node's range", path);
    loaded = 1;
    restart();
  endtask

  // ---- equations ------------------------------------------------------------------------

  // mirror gain at a bias, straight between the measured levels and beyond the ends
  function automatic real gain(input real bias);
    int k;
    if (gain_points == 1) return gain_value[0];
    k = 0;
    while (k < gain_points - 2 && bias > gain_bias[k + 1]) k++;
    return gain_value[k] + (gain_value[k + 1] - gain_value[k]) * (bias - gain_bias[k])
           / (gain_bias[k + 1] - gain_bias[k]);
  endfunction

  function automatic real mirrored(input real bias);
    return gain(bias) * bias;
  endfunction

  function automatic real held_sink(input int code_value);
    return sink_table[code_value] + sink_pedestal;
  endfunction

  // mirrored bias minus held sink, A
  function automatic real net_current(input int code_value, input real bias);
    return mirrored(bias) - held_sink(code_value);
  endfunction

  function automatic real clamp(input real v);
    return v > v_ceiling ? v_ceiling : (v < v_floor ? v_floor : v);
  endfunction

  function automatic real column(input real v);
    return follower_gain * v + follower_offset;
  endfunction

  // column change from the comparator's sample to its decision in one search step, V
  function automatic real decision_volts(input int code_value, input real bias);
    return column(clamp(v_reset + net_current(code_value, bias) * DECIDE_S / c_eff)) - column(v_reset);
  endfunction

  // ---- behaviour ------------------------------------------------------------------------

  // the straight line the node follows since the last input change
  real i_line;                    // net current along it, A
  bit  in_reset;                  // the reset holds the node

  function automatic real node_now();
    if (in_reset) return v_reset;
    return clamp(v_start + i_line * ($realtime - t_start) * 1e-9 / c_eff);
  endfunction

  // End the line at each input change and start the next one from its end.
  function automatic void restart();
    v_start = loaded ? node_now() : 0.0;
    t_start = $realtime;
    if (supp) i_held = held_sink(code);
    in_reset = rst;
    if (in_reset) v_start = v_reset;
    i_line = (sel ? mirrored(i_bias) : 0.0) + i_signal - i_held;
  endfunction

  always @(sel, rst, supp, code, i_bias, i_signal) if (loaded) restart();

  always @(negedge az) if (loaded) v_sample = column(node_now());

  always @(posedge clk) if (loaded) dec <= (column(node_now()) - v_sample) > cmp_offset;

  // outputs on a 1 us grid, for waveforms and for the bench to read
  initial begin
    dec = 1'b0;
    v_int = 0.0;
    v_col = 0.0;
    forever begin
      #1000;
      if (loaded) begin
        v_int = node_now();
        v_col = column(v_int);
      end
    end
  end

endmodule
