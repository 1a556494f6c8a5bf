// One input and one output vector around the sequencer, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [8:0] inputs,   // tm, hi, lo, limit[3:0], vout_ok, supply from bit 0 up
    output logic [7:0] outputs   // fire, done, pass, count[4:0] from bit 0 up
);

  // THE TESTER'S 10 MHZ CLOCK (bench model)
  // CLK is a pin of the logic alone, so the bench makes it here rather than in ngspice: an analog
  // clock through a bridge put two breakpoints and two events into every 100 ns of the transient,
  // and ngspice stopped with "timestep too small" at the end of a clock edge. The clock runs from
  // time 0; the sequencer is held in reset until TM rises, which the tester does at least 1 us
  // after starting its clock.
  logic clk = 1'b0;
  always #50 clk = !clk;

  sequencer dut (
      .clk    (clk),
      .tm     (inputs[0]),
      .hi     (inputs[1]),
      .lo     (inputs[2]),
      .limit  (inputs[6:3]),
      .vout_ok(inputs[7]),
      .fire   (outputs[0]),
      .done   (outputs[1]),
      .pass   (outputs[2]),
      .count  (outputs[7:3])
  );

  // LOSS OF THE LOGIC SUPPLY (bench model)
  // The sequencer runs from VOUT. `supply` is VOUT above 0.5 V, the bench's estimate of the flops'
  // retention voltage. While it is low, every flop takes the state nearest to shipping a bad part:
  // the resets released, FIRE risen and no trip seen, the verdict done and passing with a count of
  // 0. When VOUT returns, each flop whose asynchronous reset is asserted at that moment comes up
  // reset, as a real one does (Verilog alone would wait for the next edge of the reset or the
  // clock); the others keep the corrupt state. The monitor is low while VOUT comes back through 0.5
  // to 0.96 V, so the trip clears PASS and latches the fail. Nothing of this is in the product; it
  // lets the top bench show what the VOUT monitor guards against. The outputs below 0.5 V are no
  // logic levels; the top bench reads them only with the monitor high.
  wire supply = inputs[8];

  always @(supply) begin
    if (supply === 1'b0) begin
      force dut.tm_meta = 1'b1;
      force dut.tm_n = 1'b1;
      force dut.reset_meta = 1'b1;
      force dut.reset_n = 1'b1;
      force dut.armed = 1'b1;
      force dut.ok_n = 1'b1;
      force dut.trip_sync = 2'b00;
      force dut.state = dut.FINISHED;
      force dut.fire = 1'b0;
      force dut.done = 1'b1;
      force dut.pass = 1'b1;
      force dut.count = 5'd0;
    end else begin
      release dut.tm_meta;
      release dut.tm_n;
      release dut.reset_meta;
      release dut.reset_n;
      release dut.armed;
      release dut.ok_n;
      release dut.trip_sync;
      release dut.state;
      release dut.fire;
      release dut.done;
      release dut.pass;
      release dut.count;
      // the asynchronous resets, in the order in which each depends on the last
      #0 if (dut.tm === 1'b0) begin
        dut.tm_meta = 1'b0;
        dut.tm_n = 1'b0;
      end
      #0 if (dut.tm_n === 1'b0) begin
        dut.armed = 1'b0;
        dut.trip_sync = 2'b00;
      end
      #0 if (dut.run === 1'b0) begin
        dut.reset_meta = 1'b0;
        dut.reset_n = 1'b0;
      end
      #0 if (dut.trip_reset_n === 1'b0) dut.ok_n = 1'b0;
      #0 if (dut.reset_n === 1'b0) begin
        dut.state = dut.SETTLE;
        dut.timer = '0;
        dut.fire = 1'b0;
        dut.done = 1'b0;
        dut.count = '0;
      end
      #0 if (dut.pass_reset_n === 1'b0) dut.pass = 1'b0;
    end
  end

endmodule
