// One input and one output vector around the sequencer, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [7:0] inputs,   // clk, tm, hi, lo, limit[3:0] from bit 0 up
    output logic [7:0] outputs   // fire, done, pass, count[4:0] from bit 0 up
);

  sequencer dut (
      .clk  (inputs[0]),
      .tm   (inputs[1]),
      .hi   (inputs[2]),
      .lo   (inputs[3]),
      .limit(inputs[7:4]),
      .fire (outputs[0]),
      .done (outputs[1]),
      .pass (outputs[2]),
      .count(outputs[7:3])
  );

endmodule
