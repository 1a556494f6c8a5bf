// Self-checking bench of the sequencer against a counting model, from seeded random exit patterns:
// the whole window for a count within LIMIT, the early fail once the count passes it, the VOUT
// monitor before and after FIRE, TM low clearing a latched verdict, and a supply loss.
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
  // Counts each rising edge of hi or lo while fire is high, and notes when the count first passed
  // the limit: the sequencer must stop within a few clocks of it.
  int expected;
  realtime over_time, done_at;
  always @(posedge done) done_at = $realtime;
  always @(posedge hi or posedge lo)
    if (fire) begin
      expected = expected + 1;
      if (expected == limit + 1) over_time = $realtime;
    end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  task automatic start_test(input int test_limit, output realtime start_time);
    limit = test_limit;
    expected = 0;
    over_time = 0;
    tm = 0;
    vout_ok = 1;
    #(10 * PERIOD) tm = 1;
    start_time = $realtime;
  endtask

  // STIMULUS
  // An exit is a pulse of 30 to 400 ns on hi or lo, at least 500 ns after the last one ended (the
  // synchroniser's three clocks and the count's own), and 5 clocks clear of the window's ends,
  // where one clock of synchroniser latency decides.
  task automatic exit_pulse(input bit upper, input int width);
    if (upper) begin hi = 1; #(width); hi = 0; end
    else begin lo = 1; #(width); lo = 0; end
  endtask

  task automatic send_exits(input int wanted);
    int gap;
    gap = (WINDOW - 10) * PERIOD / (wanted > 0 ? wanted : 1);
    for (int index = 0; index < wanted && !done; index++) begin
      exit_pulse(index % 3 != 0, 30 + $urandom(seed) % 370);
      #(gap - 400 > 600 ? 500 + $urandom(seed) % (gap - 900) : 500);
    end
  endtask

  // A whole test: a count within LIMIT runs the window and passes; one beyond it fails early with
  // COUNT = LIMIT + 1, FIRE dropped with DONE.
  task automatic run_test(input int exits, input int test_limit, input bit chatter_before);
    realtime start_time, fire_time, done_time;
    start_test(test_limit, start_time);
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
    send_exits(exits);
    wait (done);
    #1 done_time = done_at;
    check(!fire, "fire low once done");
    check(count == expected, $sformatf("count %0d against the model's %0d", count, expected));
    if (exits > test_limit) begin
      check(over_time > 0 && done_time - over_time < 5 * PERIOD, $sformatf("early fail %0t ns after the count passed limit %0d", done_time - over_time, test_limit));
      check(count == test_limit + 1, $sformatf("count %0d at the early fail, limit %0d", count, test_limit));
      check(!pass, "pass low at the early fail");
    end else begin
      check(done_time - fire_time > (WINDOW - 1) * PERIOD && done_time - fire_time < (WINDOW + 3) * PERIOD, "counting window of 2000 clocks");
      check(pass, $sformatf("pass with count %0d and limit %0d", count, test_limit));
    end
    // exits after DONE change nothing
    repeat (3) begin #(10 * PERIOD); exit_pulse(1, 100); end
    #(20 * PERIOD);
    check(done && count == expected && pass == (exits <= test_limit) && !fire, "verdict held after DONE");
  endtask

  // VOUT MONITOR BEFORE FIRE
  // vout_ok drops in the settle wait: the outputs stay clear, and the settle wait starts again once
  // vout_ok is back, with TM high throughout.
  task automatic run_restart();
    realtime start_time, back_time, fire_time;
    start_test(2, start_time);
    #(200 * PERIOD);
    vout_ok = 0;
    #(PERIOD / 5);
    check(!fire && !done && !pass && count == 0, "outputs clear with vout_ok low before FIRE");
    #(7 * PERIOD) vout_ok = 1;
    back_time = $realtime;
    @(posedge fire) fire_time = $realtime;
    check(fire_time - back_time > SETTLE * PERIOD && fire_time - back_time < (SETTLE + 4) * PERIOD, "settle wait again after vout_ok returns");
    #(5 * PERIOD);
    repeat (4) begin exit_pulse(0, 150); #(200 * PERIOD); end
    wait (done);
    #1;
    check(count == 3 && !pass, $sformatf("count %0d and pass %0b after the restart, 3 and 0 wanted", count, pass));
  endtask

  // VOUT MONITOR AFTER FIRE
  // A trough of 150 ns below the monitor's trip in the count latches DONE with PASS low within a
  // few clocks, drops FIRE and holds COUNT; neither vout_ok's return nor more exits move it, and TM
  // low clears it. After a passing verdict, a trip clears PASS at once.
  task automatic run_trip(input bit after_verdict);
    realtime start_time;
    int held;
    start_test(4, start_time);
    @(posedge fire);
    #(5 * PERIOD);
    send_exits(after_verdict ? 2 : 0);
    if (!after_verdict) begin
      repeat (3) begin exit_pulse(1, 100); #(50 * PERIOD); end
    end else begin
      wait (done);
      #1 check(pass && count == 2, "pass before the trip");
    end
    held = count;
    vout_ok = 0;
    #2 check(!pass, "pass cleared at once by a trip after FIRE");
    #148 vout_ok = 1;
    #(5 * PERIOD);
    check(done && !pass && !fire && count == held, $sformatf("fail latched by the trip: done %0b pass %0b fire %0b count %0d (%0d held)", done, pass, fire, count, held));
    repeat (5) begin exit_pulse(0, 100); #(30 * PERIOD); end
    vout_ok = 0;
    #(30 * PERIOD) vout_ok = 1;
    #(300 * PERIOD);
    check(done && !pass && !fire && count == held, "fail held through exits and another trip");
    tm = 0;
    #(PERIOD / 5);
    check(!fire && !done && !pass && count == 0, "TM low clears the latched verdict at once");
  endtask

  // TM LOW AFTER AN EARLY FAIL
  task automatic run_clear();
    realtime start_time;
    start_test(1, start_time);
    @(posedge fire);
    #(5 * PERIOD);
    repeat (3) begin exit_pulse(1, 100); #(10 * PERIOD); end
    wait (done);
    #(50 * PERIOD);
    check(done && !pass && count == 2, "early fail latched with limit 1");
    tm = 0;
    #(PERIOD / 5);
    check(!fire && !done && !pass && count == 0, "TM low clears the early fail at once");
    #(3 * PERIOD);
    check(!fire && !done && !pass && count == 0, "outputs held clear with TM low");
  endtask

  // SUPPLY LOSS
  // Below 0.5 V the flops may take any state. The worst are written in just after a clock edge, as
  // the supply returns; the monitor is low while VOUT comes back through 0.5 to 0.96 V. PASS must
  // clear at once: armed, the trip latches the fail; not armed, the sequence restarts.
  task automatic run_supply_loss(input bit armed_state);
    realtime start_time, back_time, fire_time;
    start_test(3, start_time);
    @(posedge fire);
    #(100 * PERIOD);
    @(posedge clk) #1;
    dut.armed = armed_state;
    dut.ok_n = 1;
    dut.trip_sync = 0;
    dut.reset_meta = 1;
    dut.reset_n = 1;
    dut.state = dut.FINISHED;
    dut.fire = 0;
    dut.done = 1;
    dut.pass = 1;
    dut.count = 0;
    #1 vout_ok = 0;
    #2 check(!pass, $sformatf("pass cleared at once by the monitor after a supply loss, armed %0b", armed_state));
    #(20 * PERIOD) vout_ok = 1;
    back_time = $realtime;
    #(5 * PERIOD);
    if (armed_state) begin
      check(done && !pass && !fire, "fail latched after a supply loss with FIRE risen");
      #(3000 * PERIOD);
      check(done && !pass && !fire, "fail held after a supply loss");
    end else begin
      check(!done && !pass && !fire && count == 0, "sequence restarted after a supply loss before FIRE");
      @(posedge fire) fire_time = $realtime;
      check(fire_time - back_time > SETTLE * PERIOD && fire_time - back_time < (SETTLE + 4) * PERIOD, "settle wait again after a supply loss");
      wait (done);
      #1 check(pass && count == 0, "a clean run passes after the restart");
    end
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
    run_test(30, 0, 0);
    for (int trial = 0; trial < 8; trial++) run_test($urandom(seed) % 12, $urandom(seed) % 16, trial % 2);
    run_restart();
    run_trip(0);
    run_trip(1);
    run_clear();
    run_supply_loss(1);
    run_supply_loss(0);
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
