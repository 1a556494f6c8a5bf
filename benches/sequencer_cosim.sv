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
  // retention voltage. While it is low, every flop takes the state that would ship a bad part: the
  // reset released, the verdict done and passing with a count of 0. When VOUT returns, a flop whose
  // asynchronous reset is asserted comes up reset, as a real one does (Verilog alone would wait for
  // the next edge of the reset or the clock); the others keep the corrupt state. Nothing of this is
  // in the product; it lets the top bench show what the VOUT monitor guards against.
  wire supply = inputs[8];

  always @(supply or dut.run or dut.reset_n) begin
    if (supply === 1'b0) begin
      force dut.reset_meta = 1'b1;
      force dut.reset_n = 1'b1;
      force dut.state = dut.FINISHED;
      force dut.fire = 1'b0;
      force dut.done = 1'b1;
      force dut.pass = 1'b1;
      force dut.count = 5'd0;
    end else begin
      release dut.reset_meta;
      release dut.reset_n;
      release dut.state;
      release dut.fire;
      release dut.done;
      release dut.pass;
      release dut.count;
      if (dut.run === 1'b0) begin
        dut.reset_meta = 1'b0;
        dut.reset_n = 1'b0;
      end
      if (dut.reset_n === 1'b0) begin
        dut.state = dut.SETTLE;
        dut.timer = '0;
        dut.fire = 1'b0;
        dut.done = 1'b0;
        dut.pass = 1'b0;
        dut.count = '0;
      end
    end
  end

endmodule
