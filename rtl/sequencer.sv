// Stability test sequencer: fires the load step, counts window exits and latches the verdict, early
// for a part whose count passes LIMIT and at once for one whose VOUT collapses after FIRE.
module sequencer #(
    parameter int SETTLE_CYCLES = 400,  // 40 us at 10 MHz for the comparator and filter
    parameter int COUNT_CYCLES  = 2000  // 200 us counting window
) (
    input  logic       clk,
    input  logic       tm,         // test mode; low clears everything, the verdict included
    input  logic       vout_ok,    // VOUT monitor, supplied from VIN; low while VOUT is too low for this logic
    input  logic       hi,         // window comparator, G - GF above the upper edge
    input  logic       lo,         // window comparator, G - GF below the lower edge
    input  logic [3:0] limit,      // highest count that still passes
    output logic       fire,
    output logic       done,
    output logic       pass,
    output logic [4:0] count
);

  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES > COUNT_CYCLES ? SETTLE_CYCLES : COUNT_CYCLES);

  typedef enum logic [1:0] {
    SETTLE,
    COUNT,
    FINISHED
  } state_t;

  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic firing, armed;  // FIRE rises at the next edge; FIRE has risen since TM did

  assign firing = state == SETTLE && timer == TIMER_BITS'(SETTLE_CYCLES - 1);

  // RESET SYNCHRONISERS
  // Each reset is asserted at once and released on a clock edge. TM low clears every flop. The VOUT
  // monitor restarts the sequence only until FIRE has risen (run): below its trip the flops'
  // supply may have dropped under the 0.5 V that holds their state, and the settle wait starts
  // again. Once FIRE has risen, the monitor latches a fail instead (below).
  logic tm_meta, tm_n, run, reset_meta, reset_n;

  always_ff @(posedge clk or negedge tm) begin
    if (!tm) begin
      tm_meta <= 1'b0;
      tm_n    <= 1'b0;
    end else begin
      tm_meta <= 1'b1;
      tm_n    <= tm_meta;
    end
  end

  assign run = tm_n & (vout_ok | armed);

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // MONITOR TRIP AFTER FIRE
  // ok_n falls at once when the monitor trips with FIRE risen, clears PASS at once and holds it
  // low until TM falls; the state machine, two flops later, drops FIRE and raises DONE. A flop that
  // lost its supply may come back armed or not: either the monitor restarts the sequence or it
  // latches the fail, and PASS is low in both.
  logic ok_n, trip_reset_n;
  logic [1:0] trip_sync;

  assign trip_reset_n = tm_n & (vout_ok | !armed);

  always_ff @(posedge clk or negedge trip_reset_n) begin
    if (!trip_reset_n) ok_n <= 1'b0;
    else ok_n <= ok_n | !armed;
  end

  always_ff @(posedge clk or negedge tm_n) begin
    if (!tm_n) begin
      armed     <= 1'b0;
      trip_sync <= '0;
    end else begin
      armed     <= armed | firing;
      trip_sync <= {trip_sync[0], armed & !ok_n};
    end
  end

  // EXIT CATCHERS
  // Each comparator edge toggles a flop of its own, so an exit shorter than a clock is still
  // seen; a change of the synchronised toggle is one exit.
  logic toggle_hi, toggle_lo;

  always_ff @(posedge hi or negedge reset_n) begin
    if (!reset_n) toggle_hi <= 1'b0;
    else toggle_hi <= !toggle_hi;
  end

  always_ff @(posedge lo or negedge reset_n) begin
    if (!reset_n) toggle_lo <= 1'b0;
    else toggle_lo <= !toggle_lo;
  end

  // SYNCHRONISERS
  logic [2:0] sync_hi, sync_lo;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_hi <= '0;
      sync_lo <= '0;
    end else begin
      sync_hi <= {sync_hi[1:0], toggle_hi};
      sync_lo <= {sync_lo[1:0], toggle_lo};
    end
  end

  // SEQUENCE, COUNT AND VERDICT
  // The count stops, FIRE drops and DONE rises with PASS low on the clock at which the count passes
  // LIMIT, so COUNT never exceeds LIMIT + 2 (two exits in one clock) and needs no saturation; a
  // count within LIMIT runs the whole window and passes. A monitor trip after FIRE ends it the same
  // way, with the count held.
  logic [1:0] exits;
  logic [4:0] total;

  assign exits = {1'b0, sync_hi[2] ^ sync_hi[1]} + {1'b0, sync_lo[2] ^ sync_lo[1]};
  assign total = count + {3'b0, exits};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      timer <= '0;
      count <= '0;
      fire  <= 1'b0;
      done  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          timer <= timer + 1'b1;
          if (firing) begin
            state <= COUNT;
            timer <= '0;
            fire  <= 1'b1;
          end
        end
        COUNT: begin
          timer <= timer + 1'b1;
          if (trip_sync[1]) begin
            state <= FINISHED;
            fire  <= 1'b0;
            done  <= 1'b1;
          end else begin
            count <= total;
            if (total > {1'b0, limit} || timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
              state <= FINISHED;
              fire  <= 1'b0;
              done  <= 1'b1;
            end
          end
        end
        default: done <= done | trip_sync[1];
      endcase
    end
  end

  // PASS: set with DONE when the whole window counted LIMIT or fewer; cleared at once by TM, by the
  // monitor before FIRE, and by a monitor trip after it.
  logic pass_reset_n;

  assign pass_reset_n = reset_n & ok_n;

  always_ff @(posedge clk or negedge pass_reset_n) begin
    if (!pass_reset_n) pass <= 1'b0;
    else if (state == COUNT && !trip_sync[1] && total <= {1'b0, limit} && timer == TIMER_BITS'(COUNT_CYCLES - 1)) pass <= 1'b1;
  end

endmodule
