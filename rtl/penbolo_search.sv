// VSupp successive-approximation search

`timescale 1ns / 1ps

module penbolo_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decide,
    input  logic       dec,
    output logic [9:0] code,
    output logic       done
);

  logic [9:0] trial;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      trial <= '0;
      done  <= 1'b0;
    end else if (start) begin
      code  <= 10'b10_0000_0000;
      trial <= 10'b10_0000_0000;
      done  <= 1'b0;
    end else if (decide && trial != '0) begin
      // Keep the trial bit while the node still rises, so the search ends on the
      // strongest sink that leaves the net current positive (a floor search).
      code  <= (dec ? code : code & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

endmodule
