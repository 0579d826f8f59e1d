// Search and frames on the channel model
//
// Runs the search logic (rtl/penbolo_search.sv) on the real-number channel model with the strobe
// timing of the main bench, once for each bias level of a list, then integrates a dark and a
// 5 nA frame of 1 ms with the code it found. Prints one line per level:
//
//   level BIAS_A CODE NET_A DARK_COL_V LIT_COL_V DARK_INT_V LIT_INT_V
//
// with the column line's and the node's steps from 5 us after the reset opens to 1 ms later.
// With a list of signal currents it also integrates one frame at each, after the dark and 5 nA
// frames, and prints for each:
//
//   signal BIAS_A CODE SIGNAL_A COL_V INT_V
//
//   vvp trim.vvp +params=FILE +levels=FILE [+signals=FILE] [+cmp_offset=V]

`timescale 1ns / 1ps

module penbolo_trim_tb;

  localparam real US = 1000.0;            // ns
  localparam real LOGIC_PERIOD = 10 * US;
  localparam real SIGNAL = 5e-9;          // A, the largest signal, over one frame
  localparam real FRAME = 1000 * US;

  real  i_bias = 0.0, i_signal = 0.0;
  logic sel = 0, rst = 0, supp = 0, az = 0, cmp_clk = 0;
  logic clk = 0, rst_n = 0, start = 0, decide = 0;
  logic [9:0] code, frame_code;
  logic use_frame_code = 0;
  logic done;
  real  v_int, v_col;
  logic dec;

  penbolo_search search (.clk, .rst_n, .start, .decide, .dec, .code, .done);
  penbolo_channel channel (.i_bias, .i_signal, .sel, .rst, .supp,
                           .code(use_frame_code ? frame_code : code), .az, .clk(cmp_clk),
                           .v_int, .v_col, .dec);

  // logic clock: rising edges at 5 us past each 10 us grid point, as in the main bench
  initial begin
    #(LOGIC_PERIOD / 2);
    forever begin
      clk = 1;
      #(LOGIC_PERIOD / 2);
      clk = 0;
      #(LOGIC_PERIOD / 2);
    end
  end

  // one reset with its sample of VSupp: reset for 15 us, supp for 2 us ending 3 us before its end
  task automatic reset_and_sample();
    rst = 1;
    #(10 * US) supp = 1;
    #(2 * US) supp = 0;
    #(3 * US) rst = 0;
  endtask

  // one search of ten steps, from a point on the 10 us grid
  task automatic run_search();
    sel = 1;
    // start for one clock period, one period after the search begins
    #(LOGIC_PERIOD) start = 1;
    #(LOGIC_PERIOD) start = 0;
    for (int step = 0; step < 10; step++) begin
      // each step: reset at 10 us + 280 us * step, az through 1 us after reset, decide window
      // at 255 us after the reset and comparator clock at 250 us
      az = 1;
      reset_and_sample();
      #(1 * US) az = 0;
      #(249 * US) cmp_clk = 1;
      #(2 * US) cmp_clk = 0;
      #(3 * US) decide = 1;
      #(LOGIC_PERIOD) decide = 0;
      if (step < 9) #(5 * US);
    end
  endtask

  // one frame with the found code: returns the column and node steps over 1 ms
  task automatic run_frame(input real signal, output real col_step, output real int_step);
    real col0, int0;
    i_signal = signal;
    reset_and_sample();
    #(5 * US);
    col0 = channel.column(channel.node_now());
    int0 = channel.node_now();
    #(FRAME);
    col_step = channel.column(channel.node_now()) - col0;
    int_step = channel.node_now() - int0;
    i_signal = 0.0;
    #(30 * US);
  endtask

  // read a list of currents in A, one a line, # for comments
  real biases[$], signals[$];

  // which list read_list fills
  typedef enum {BIASES, SIGNALS} list_name;

  task automatic read_list(input string path, input list_name which);
    int fd, count;
    string line;
    real value;
    count = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "list %s cannot be opened", path);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      if ($sscanf(line, "%f", value) != 1) $fatal(1, "%s: unreadable line: %s", path, line);
      if (which == BIASES) biases.push_back(value);
      else signals.push_back(value);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "%s: no values", path);
  endtask

  initial begin
    string params, levels_path, signals_path;
    int found_code;
    real bias, offset, dark_col, lit_col, dark_int, lit_int, col_step, int_step;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "no +levels=FILE");
    channel.load(params);
    if ($value$plusargs("cmp_offset=%f", offset)) channel.cmp_offset = offset;

    read_list(levels_path, BIASES);
    if ($value$plusargs("signals=%s", signals_path)) read_list(signals_path, SIGNALS);

    #(1 * US) rst_n = 1;
    #(LOGIC_PERIOD * 2);
    foreach (biases[index]) begin
      bias = biases[index];
      i_bias = bias;
      use_frame_code = 0;
      run_search();
      #(2 * LOGIC_PERIOD);
      if (done !== 1'b1) $fatal(1, "search at %g A did not finish", bias);
      found_code = code;
      frame_code = code;
      use_frame_code = 1;
      run_frame(0.0, dark_col, dark_int);
      run_frame(SIGNAL, lit_col, lit_int);
      $display("level %.6e %0d %.6e %.6e %.6e %.6e %.6e", bias, found_code,
               channel.net_current(found_code, bias), dark_col, lit_col, dark_int, lit_int);
      foreach (signals[k]) begin
        run_frame(signals[k], col_step, int_step);
        $display("signal %.6e %0d %.6e %.6e %.6e", bias, found_code, signals[k], col_step, int_step);
      end
      sel = 0;
      #(100 * US);
    end
    $finish;
  end

endmodule
