// Search logic testbench around the channel model

`timescale 1ns / 1ps

module penbolo_search_tb;

  localparam real US = 1000.0;
  localparam real LOGIC_PERIOD = 10 * US;
  localparam int STEPS = 10;
  localparam int FIRST_TRIAL = 512;

  // A search takes 2.8 ms, and no case runs more than two of them.
  localparam real CASE_LIMIT = 20_000 * US;

  // channel strobes
  real i_bias = 0.0;
  real i_signal = 0.0;
  logic sel = 1'b0;
  logic rst = 1'b0;
  logic supp = 1'b0;
  logic az = 1'b0;
  logic cmp_clk = 1'b0;
  wire real v_int;
  wire real v_col;
  wire dec;

  // logic strobes
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic decide = 1'b0;
  wire [9:0] code;
  wire done;

  penbolo_channel channel (
      .i_bias(i_bias), .i_signal(i_signal), .sel(sel), .rst(rst), .supp(supp), .code(code),
      .az(az), .clk(cmp_clk), .v_int(v_int), .v_col(v_col), .dec(dec));

  penbolo_search search (
      .clk(clk), .rst_n(rst_n), .start(start), .decide(decide), .dec(dec), .code(code), .done(done));

  // Run the logic clock free, rising halfway through each 10 us slot, so every
  // strobe that starts on a slot boundary holds exactly one rising edge.
  initial forever begin
    #(LOGIC_PERIOD / 2) clk = 1'b1;
    #(LOGIC_PERIOD / 2) clk = 1'b0;
  end

  // case bookkeeping
  string case_name;
  string problems;
  string remarks;
  real case_start = 0.0;
  int trial_code;
  int disagreements;
  int failures = 0;
  int cases = 0;

  always #(1000 * US)
    if ($realtime - case_start > CASE_LIMIT)
      $fatal(1, "logic bench: %s did not finish within %0.0f us", case_name, CASE_LIMIT / US);

  task automatic note(input string problem);
    if (problems == "") problems = problem;
    else problems = {problems, "; ", problem};
  endtask

  // Scan every code on the model's static equations. The sink rises with the code,
  // so the search must end on the largest code whose decision rises, or on 0.
  function automatic int expected_code(input real bias);
    int best = 0;
    for (int value = 0; value < 1024; value++)
      if (channel.decision_volts(value, bias) > channel.cmp_offset) best = value;
    return best;
  endfunction

  function automatic bit static_decision(input int value, input real bias);
    return channel.decision_volts(value, bias) > channel.cmp_offset;
  endfunction

  // One calibration step of the main bench, 280 us from the start of reset.
  task automatic step(input bit with_start, input bit with_decide);
    rst = 1'b1;
    az = 1'b1;
    start = with_start;
    #(10 * US);
    start = 1'b0;
    supp = 1'b1;
    trial_code = code;
    #(2 * US) supp = 1'b0;
    #(3 * US) rst = 1'b0;
    #(1 * US) az = 1'b0;
    #(249 * US) cmp_clk = 1'b1;
    #(2 * US) cmp_clk = 1'b0;
    if (with_decide && dec !== static_decision(trial_code, i_bias)) disagreements++;
    #(3 * US) decide = with_decide;
    #(LOGIC_PERIOD) decide = 1'b0;
  endtask

  // Select the bolometer one slot before the first reset, as the main bench does.
  task automatic select(input real bias);
    i_bias = bias;
    sel = 1'b1;
    #(LOGIC_PERIOD);
  endtask

  task automatic deselect();
    sel = 1'b0;
    #(3 * LOGIC_PERIOD);
  endtask

  // Run a search from its start and check its first trial, done and the code found.
  task automatic full_search(input real bias, input int expected);
    for (int index = 0; index < STEPS; index++) begin
      step(index == 0, 1'b1);
      if (index == 0 && trial_code != FIRST_TRIAL)
        note($sformatf("first trial %0d", trial_code));
      if (done !== (index == STEPS - 1))
        note($sformatf("done %b after decision %0d", done, index + 1));
    end
    if (code !== expected) note($sformatf("code %0d, expected %0d", code, expected));
  endtask

  task automatic check_cleared(input string when);
    if (code !== 10'd0 || done !== 1'b0)
      note($sformatf("code %0d and done %b %s", code, done, when));
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    problems = "";
    remarks = "";
    disagreements = 0;
    case_start = $realtime;
  endtask

  task automatic end_case(input string summary);
    cases++;
    // Report a model whose comparator departs from its static equations, but judge only the logic.
    if (disagreements != 0)
      remarks = $sformatf(" [the model's comparator differed from its static equations %0d times]",
                          disagreements);
    if (problems == "") $display("%s %s: pass%s", case_name, summary, remarks);
    else begin
      failures++;
      $display("%s %s: FAIL (%s)%s", case_name, summary, problems, remarks);
    end
  endtask

  function automatic string conditions(input real bias_na);
    return $sformatf("%0.2f nA, offset %0.1f mV", bias_na, channel.cmp_offset * 1e3);
  endfunction

  function automatic string range_note(input int expected, input real bias);
    if (!static_decision(0, bias)) return " (below the code-0 sink)";
    if (expected == 1023) return " (above the code-1023 sink)";
    return "";
  endfunction

  // Search one bias.
  task automatic case_search(input string name, input real bias_na);
    real bias = bias_na * 1e-9;
    int expected = expected_code(bias);
    begin_case(name);
    select(bias);
    full_search(bias, expected);
    deselect();
    end_case($sformatf("search %s: code %0d, expected %0d%s", conditions(bias_na), code, expected,
                       range_note(expected, bias)));
  endtask

  // Start again after some decisions; the search must begin anew.
  task automatic case_restart(input string name, input real bias_na, input int after);
    real bias = bias_na * 1e-9;
    int expected = expected_code(bias);
    begin_case(name);
    select(bias);
    for (int index = 0; index < after; index++) step(index == 0, 1'b1);
    full_search(bias, expected);
    deselect();
    end_case($sformatf("restart after %0d decisions, %s: code %0d, expected %0d", after,
                       conditions(bias_na), code, expected));
  endtask

  // Reset in the middle of a step; code and done must clear, later decides do nothing,
  // and the next search must work.
  task automatic case_reset(input string name, input real bias_na, input int after);
    real bias = bias_na * 1e-9;
    int expected = expected_code(bias);
    begin_case(name);
    select(bias);
    for (int index = 0; index < after; index++) step(index == 0, 1'b1);
    fork
      step(1'b0, 1'b1);
      begin
        #(123.4 * US) rst_n = 1'b0;
        #(1 * US) check_cleared("just after reset");
        #(20 * US) check_cleared("at the end of reset");
        rst_n = 1'b1;
      end
    join
    check_cleared("after the decide that followed reset");
    full_search(bias, expected);
    deselect();
    end_case($sformatf("reset after %0d decisions, then search %s: code %0d, expected %0d", after,
                       conditions(bias_na), code, expected));
  endtask

  // Decide after reset without a start; the logic must ignore every strobe.
  task automatic case_ignore(input string name, input real bias_na);
    real bias = bias_na * 1e-9;
    begin_case(name);
    #(1.5 * US) rst_n = 1'b0;
    #(2 * LOGIC_PERIOD - 1.5 * US) rst_n = 1'b1;
    select(bias);
    for (int index = 0; index < STEPS; index++) begin
      step(1'b0, 1'b1);
      check_cleared($sformatf("after decide %0d without start", index + 1));
      if (problems != "") break;
    end
    deselect();
    end_case($sformatf("decide without start after reset, %s: code %0d, done %b", conditions(bias_na),
                       code, done));
  endtask

  // Decide again after a finished search; code and done must hold.
  task automatic case_hold(input string name, input real bias_na);
    real bias = bias_na * 1e-9;
    int expected = expected_code(bias);
    int found;
    begin_case(name);
    select(bias);
    full_search(bias, expected);
    found = code;
    for (int index = 0; index < STEPS; index++) begin
      step(1'b0, 1'b1);
      if (code !== found || done !== 1'b1) begin
        note($sformatf("code %0d and done %b after decide %0d past the end", code, done, index + 1));
        break;
      end
    end
    deselect();
    end_case($sformatf("decide without start after the search, %s: code %0d, expected %0d",
                       conditions(bias_na), code, expected));
  endtask

  // Read one case file: a parameter file, then cases, one a line.
  task automatic run_file(input string path);
    int fd;
    int line_number = 0;
    int count;
    int after;
    bit loaded = 1'b0;
    string line;
    string word;
    string text;
    real value;
    string label;
    label = path;
    for (int index = path.len() - 1; index >= 0; index--)
      if (path[index] == "/") begin
        label = path.substr(index + 1, path.len() - 1);
        break;
      end
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic bench: cannot read case file %s", path);
    $display("logic bench: cases of %s", path);
    while ($fgets(line, fd) != 0) begin
      line_number++;
      word = "";
      count = $sscanf(line, "%s", word);
      if (count < 1 || word == "" || word.substr(0, 0) == "#") continue;
      case_name = $sformatf("%s:%0d", label, line_number);
      if (word == "params") begin
        if ($sscanf(line, "%s %s", word, text) != 2) $fatal(1, "logic bench: %s needs a file", case_name);
        channel.cmp_offset = 0.0;
        channel.load(text);
        loaded = 1'b1;
        if (!static_decision(0, 200e-9) || static_decision(1023, 200e-9))
          $fatal(1, "logic bench: the model loaded from %s does not trim 200 nA inside its code range", text);
        #(1.5 * US) rst_n = 1'b0;
        #(2 * LOGIC_PERIOD - 1.5 * US) rst_n = 1'b1;
        continue;
      end
      if (!loaded) $fatal(1, "logic bench: %s comes before a params line", case_name);
      if (word == "offset") begin
        if ($sscanf(line, "%s %g", word, value) != 2) $fatal(1, "logic bench: %s needs millivolts", case_name);
        channel.cmp_offset = value * 1e-3;
      end else if (word == "search") begin
        if ($sscanf(line, "%s %g", word, value) != 2) $fatal(1, "logic bench: %s needs a bias", case_name);
        case_search(case_name, value);
      end else if (word == "restart" || word == "reset") begin
        if ($sscanf(line, "%s %g %d", word, value, after) != 3 || after < 1 || after >= STEPS)
          $fatal(1, "logic bench: %s needs a bias and 1 to %0d decisions", case_name, STEPS - 1);
        if (word == "restart") case_restart(case_name, value, after);
        else case_reset(case_name, value, after);
      end else if (word == "ignore" || word == "hold") begin
        if ($sscanf(line, "%s %g", word, value) != 2) $fatal(1, "logic bench: %s needs a bias", case_name);
        if (word == "ignore") case_ignore(case_name, value);
        else case_hold(case_name, value);
      end else $fatal(1, "logic bench: %s has an unknown case '%s'", case_name, word);
    end
    $fclose(fd);
    if (!loaded) $fatal(1, "logic bench: %s has no params line", path);
  endtask

  // Run every case file of the list, then print the count of failed cases.
  initial begin
    string list;
    string path;
    int fd;
    int files;
    files = 0;
    rst_n = 1'bx;
    if (!$value$plusargs("cases=%s", list)) $fatal(1, "logic bench: no +cases= list given");
    fd = $fopen(list, "r");
    if (fd == 0) $fatal(1, "logic bench: cannot read the case list %s", list);
    while ($fscanf(fd, "%s", path) == 1) begin
      run_file(path);
      files++;
    end
    $fclose(fd);
    if (files == 0) $fatal(1, "logic bench: the case list %s is empty", list);
    $display("logic bench: %0d cases in %0d files", cases, files);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
