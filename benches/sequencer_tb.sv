// Self-checking bench of the sequencer against a counting model, from seeded random exit patterns.
`timescale 1ns / 1ps
module sequencer_tb;

  localparam int SETTLE = 400;
  localparam int WINDOW = 2000;
  localparam real PERIOD = 100.0;

  logic clk = 0, tm = 0, vout_ok = 1, hi = 0, lo = 0;
  logic [3:0] limit = 0;
  logic fire, done, pass;
  logic [4:0] count;
  int failures = 0;
  int seed = 7;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // MODEL
  // Counts each rising edge of hi or lo while fire is high, saturating as COUNT does.
  int expected;
  always @(posedge hi or posedge lo) if (fire) expected = expected + 1;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // STIMULUS
  // An exit is a pulse of 30 to 400 ns on hi or lo; exits keep 5 clocks clear of the window's
  // ends, where one clock of synchroniser latency decides.
  task automatic exit_pulse(input bit upper, input int width);
    if (upper) begin hi = 1; #(width); hi = 0; end
    else begin lo = 1; #(width); lo = 0; end
  endtask

  task automatic run_test(input int exits, input int test_limit, input bit chatter_before);
    realtime start_time, fire_time, done_time;
    int wanted, gap;
    limit = test_limit;
    expected = 0;
    tm = 0;
    #(10 * PERIOD) tm = 1;
    start_time = $realtime;

    if (chatter_before) begin
      repeat (20) begin
        #($urandom(seed) % 1000 + 200);
        exit_pulse($urandom(seed) % 2, 50 + $urandom(seed) % 300);
      end
    end

    @(posedge fire) fire_time = $realtime;
    check(fire_time - start_time > SETTLE * PERIOD && fire_time - start_time < (SETTLE + 4) * PERIOD, "fire after the settle wait");
    check(!done, "done low while counting");
    #(5 * PERIOD);
    wanted = exits;
    gap = (WINDOW - 10) * PERIOD / (wanted > 0 ? wanted : 1);
    for (int index = 0; index < wanted; index++) begin
      exit_pulse(index % 3 != 0, 30 + $urandom(seed) % 370);
      #(gap - 400 > 300 ? 300 + $urandom(seed) % (gap - 700) : 300);
    end
    @(posedge done) done_time = $realtime;
    check(done_time - fire_time > (WINDOW - 1) * PERIOD && done_time - fire_time < (WINDOW + 3) * PERIOD, "counting window of 2000 clocks");
    check(!fire, "fire low once done");
    check(count == (expected > 31 ? 31 : expected), $sformatf("count %0d against the model's %0d", count, expected));
    check(pass == (count <= limit), $sformatf("pass %0b with count %0d and limit %0d", pass, count, limit));
    #(20 * PERIOD);
    check(done && count == (expected > 31 ? 31 : expected), "verdict held after the window");
  endtask

  // VOUT COLLAPSE
  // The VOUT monitor drops vout_ok in the middle of the count: the outputs clear at once, and the
  // sequence starts again from the settle wait once vout_ok is back, with TM high throughout.
  task automatic run_collapse();
    realtime back_time, fire_time;
    limit = 4'd2;
    expected = 0;
    tm = 0;
    #(10 * PERIOD) tm = 1;
    @(posedge fire);
    #(300 * PERIOD);
    exit_pulse(1, 100);
    #(300 * PERIOD);
    vout_ok = 0;
    #(PERIOD / 5);
    check(!fire && !done && !pass && count == 0, "outputs cleared at once by vout_ok");
    #(7 * PERIOD) vout_ok = 1;
    back_time = $realtime;
    expected = 0;
    @(posedge fire) fire_time = $realtime;
    check(fire_time - back_time > SETTLE * PERIOD && fire_time - back_time < (SETTLE + 4) * PERIOD, "settle wait again after vout_ok returns");
    #(5 * PERIOD);
    repeat (4) begin exit_pulse(0, 150); #(200 * PERIOD); end
    @(posedge done);
    check(count == 4 && !pass, $sformatf("count %0d and pass %0b after the restart, 4 and 0 wanted", count, pass));
  endtask

  initial begin
    #(3 * PERIOD);
    check(!fire && !done && !pass && count == 0, "outputs idle in reset");
    run_test(0, 0, 0);
    run_test(3, 2, 1);
    run_test(2, 2, 0);
    run_test(7, 2, 0);
    run_test(15, 15, 0);
    run_test(40, 15, 0);
    for (int trial = 0; trial < 6; trial++) run_test($urandom(seed) % 12, $urandom(seed) % 16, trial % 2);
    run_collapse();
    run_test(1, 2, 0);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(40 * 300 * PERIOD * 10);
    $display("the bench did not finish");
    $finish;
  end

endmodule
