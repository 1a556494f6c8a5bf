// Stability test sequencer: fires the load step, counts window exits and latches the verdict.
module sequencer #(
    parameter int SETTLE_CYCLES = 400,  // 40 us at 10 MHz for the comparator and filter
    parameter int COUNT_CYCLES  = 2000  // 200 us counting window
) (
    input  logic       clk,
    input  logic       tm,         // test mode; low holds everything in reset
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

  // RESET SYNCHRONISER
  // tm low, or VOUT too low for this logic, asserts the reset at once; it is released on a clock
  // edge. After a collapse of VOUT the flops may hold anything, and the monitor holds them in reset
  // until VOUT is back, so the sequence starts again from the settle wait.
  logic run, reset_meta, reset_n;

  assign run = tm & vout_ok;

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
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

  // SEQUENCE AND COUNT
  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0] exits;
  logic [5:0] total;

  assign exits = {1'b0, sync_hi[2] ^ sync_hi[1]} + {1'b0, sync_lo[2] ^ sync_lo[1]};
  assign total = {1'b0, count} + {4'b0, exits};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      timer <= '0;
      count <= '0;
      fire  <= 1'b0;
      done  <= 1'b0;
      pass  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
            state <= COUNT;
            timer <= '0;
            fire  <= 1'b1;
          end
        end
        COUNT: begin
          timer <= timer + 1'b1;
          count <= total > 6'd31 ? 5'd31 : total[4:0];
          if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
            state <= FINISHED;
            fire  <= 1'b0;
          end
        end
        default: begin
          done <= 1'b1;
          pass <= count <= {1'b0, limit};
        end
      endcase
    end
  end

endmodule
