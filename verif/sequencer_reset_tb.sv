`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real PERIOD = 28.1;

  logic clk = 1'bx;
  logic reset_n = 1'bx;
  logic start = 1'bx;
  logic mode = 1'bx;
  logic enable = 1'bx;

  wire        busy, ready, track, bus_reset, core_hold, bias_slow, bias_enable;
  wire [31:0] select;

  sequencer dut (.*);

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(string where);
    logic [37:0] outputs;
    int unknown;
    outputs = {busy, ready, track, bus_reset, core_hold, bias_slow, bias_enable, select};
    unknown = 0;
    for (int k = 0; k < 38; k++) if ($isunknown(outputs[k])) unknown++;
    if (unknown) $display("UNKNOWN %s: busy %b ready %b track %b bus_reset %b core_hold %b bias_slow %b bias_enable %b select %b",
                          where, busy, ready, track, bus_reset, core_hold, bias_slow, bias_enable, select);
    unknown_outputs += unknown;
    checks++;
  endtask

  initial begin
    // every input unknown, then reset asserted
    #5.0 reset_n = 1'b0;
    #5.0 check("reset with every input unknown");

    // clk toggling through unknown values while reset is held
    repeat (3) begin
      #5.0 clk = 1'b1;
      #5.0 check("reset, clk high, other inputs unknown");
      #5.0 clk = 1'bx;
      #5.0 check("reset, clk unknown, other inputs unknown");
      #5.0 clk = 1'b0;
      #5.0 check("reset, clk low, other inputs unknown");
    end

    // every combination of the inputs at both values
    for (int pattern = 0; pattern < 16; pattern++) begin
      {clk, start, mode, enable} = pattern[3:0];
      #5.0 check($sformatf("reset, clk start mode enable %b", pattern[3:0]));
    end

    // release with clk low and every other input still unknown
    {clk, start, mode, enable} = 4'bx;
    clk = 1'b0;
    #5.0 reset_n = 1'b1;
    #5.0 check("release, inputs unknown");

    // defined inputs after the release, both levels of the synchronised pins
    for (int pattern = 0; pattern < 4; pattern++) begin
      {mode, enable} = pattern[1:0];
      start = 1'b0;
      repeat (3) begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
      end
      check($sformatf("three cycles after the release, mode enable %b", pattern[1:0]));
    end

    $display("checks %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
