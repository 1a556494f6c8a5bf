// Reset test of the sequencer: every output bit must be known while and after TM holds it in reset,
// and after the VOUT monitor restarts it or latches its fail.
`timescale 1ns / 1ps
module sequencer_reset_tb;

  logic clk = 0, tm = 1'bx, vout_ok = 1'bx, hi = 1'bx, lo = 1'bx;
  logic [3:0] limit = 4'bx;
  logic fire, done, pass;
  logic [4:0] count;
  int unknown = 0;

  sequencer dut (.*);

  always #50 clk = !clk;

  task automatic sample(input string when);
    logic [7:0] outputs;
    outputs = {fire, done, pass, count};
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
  endtask

  initial begin
    // power-up: inputs unknown, then TM low with the clock running; the VOUT monitor releases first
    #100 vout_ok = 1;
    #100 tm = 0;
    #20 sample("with TM low");
    #500 sample("after 5 clocks of reset");
    hi = 0;
    lo = 0;
    limit = 4'd2;
    #500 tm = 1;
    #1000 sample("after release");
    #(405 * 100) sample("once fired");
    repeat (3) begin #300 hi = 1; #100 hi = 0; end
    // reset in the middle of the count
    #1000 tm = 0;
    #20 sample("at once after TM falls mid-count");
    if (fire || done || pass || count != 0) begin
      unknown++;
      $display("outputs not cleared by TM");
    end
    // VOUT monitor low in the settle wait, with TM high: the outputs stay clear
    #1000 tm = 1;
    #(100 * 100) vout_ok = 0;
    #20 sample("at once after the VOUT monitor falls in the settle wait");
    if (fire || done || pass || count != 0) begin
      unknown++;
      $display("outputs not clear with the VOUT monitor low before FIRE");
    end
    #500 vout_ok = 1;
    // VOUT monitor low in the middle of a count: the fail is latched, with every bit known
    #(450 * 100) hi = 1;
    #100 hi = 0;
    #1000 vout_ok = 0;
    #20 sample("at once after the VOUT monitor falls mid-count");
    #500 vout_ok = 1;
    #1000 sample("after the VOUT monitor releases");
    if (!done || pass || fire) begin
      unknown++;
      $display("no fail latched by the VOUT monitor after FIRE");
    end
    tm = 0;
    #20 sample("at once after TM falls on a latched fail");
    if (fire || done || pass || count != 0) begin
      unknown++;
      $display("latched fail not cleared by TM");
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
