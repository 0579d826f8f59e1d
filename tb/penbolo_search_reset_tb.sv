// Search logic reset test

`timescale 1ns / 1ps

module penbolo_search_reset_tb;

  localparam real PERIOD = 10_000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic decide;
  logic dec;
  wire [9:0] code;
  wire done;

  penbolo_search search (
      .clk(clk), .rst_n(rst_n), .start(start), .decide(decide), .dec(dec), .code(code), .done(done));

  initial forever begin
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // outputs unknown at any check, code in bits 9:0 and done in bit 10
  logic [10:0] unknown = '0;
  int checks = 0;

  function automatic string output_name(input int bit_index);
    if (bit_index == 10) return "done";
    return $sformatf("code[%0d]", bit_index);
  endfunction

  task automatic check(input string when);
    logic [10:0] outputs;
    outputs = {done, code};
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1'b1;
        $display("reset test: %s unknown %s", output_name(bit_index), when);
      end
    checks++;
  endtask

  function automatic logic level(input int digit);
    return digit == 0 ? 1'b0 : (digit == 1 ? 1'b1 : 1'bx);
  endfunction

  initial begin
    int count;

    // Start with reset and every input unknown for a few clock edges.
    rst_n = 1'bx;
    start = 1'bx;
    decide = 1'bx;
    dec = 1'bx;
    #(2.2 * PERIOD);

    // Assert reset between clock edges and check at once, because the channel stops
    // the logic clock outside its searches. Then hold reset through every input state.
    rst_n = 1'b0;
    #1 check("just after reset fell");
    for (int state = 0; state < 27; state++) begin
      start = level(state % 3);
      decide = level(state / 3 % 3);
      dec = level(state / 9);
      #(PERIOD) check($sformatf("in reset with start %b, decide %b, dec %b", start, decide, dec));
    end

    // Release reset with the strobes idle and the decision still unknown.
    start = 1'b0;
    decide = 1'b0;
    dec = 1'bx;
    #(0.4 * PERIOD) rst_n = 1'b1;
    for (int edge_count = 0; edge_count < 3; edge_count++)
      #(PERIOD) check($sformatf("%0d clock edges after reset rose", edge_count + 1));

    count = $countones(unknown);
    $display("reset test: %0d checks", checks);
    $display("reset_unknown_outputs = %0d", count);
    if (count != 0) $fatal(1, "reset test: %0d output bits unknown after reset", count);
    $finish;
  end

endmodule
