// Lock after clean cycles at the expected count, loss on flagged cycles or a count slip.
module pll_lock_detector
  import pll_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  active,    // pump running in TRACK or LOCKED
  input  logic                  locked,    // sequencer in LOCKED
  input  logic                  moving,    // band move in progress
  input  logic [COUNT_BITS-1:0] count,     // CNT edges in the last reference cycle
  input  logic [1:0]            expected,  // CNT cycles per reference cycle in lock
  input  logic                  ph_early,
  input  logic                  ph_late,
  output logic                  found,     // one-cycle pulse
  output logic                  lost       // one-cycle pulse
);

  localparam int STREAK_BITS = $clog2(LOCK_CYCLES);
  localparam int FLAG_BITS   = $clog2(FLAGGED_CYCLES);

  logic signed [COUNT_BITS+1:0] running;
  logic signed [COUNT_BITS+1:0] running_next;
  logic [STREAK_BITS-1:0]       streak;
  logic [FLAG_BITS-1:0]         flagged_run;
  logic                         flagged;
  logic                         slipped;

  // The running difference is the sum of every cycle's count less the expected count since the streak began.
  // A sample caught on a CNT edge moves it by one at most, so two or more is a real slip.
  always_comb begin
    running_next = running + $signed({2'b00, count}) - $signed({{COUNT_BITS{1'b0}}, expected});
    slipped      = running_next > 1 || running_next < -1;
    flagged      = ph_early | ph_late;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      running     <= '0;
      streak      <= '0;
      flagged_run <= '0;
      found       <= 1'b0;
      lost        <= 1'b0;
    end else begin
      found <= 1'b0;
      lost  <= 1'b0;

      if (!active) begin
        running     <= '0;
        streak      <= '0;
        flagged_run <= '0;

      // LOCKED
      // A band move judges loss by the count alone. Each cycle that the dither puts on the new code is a whole
      // band step for one reference period, which flags a few cycles in a row while the loop is still locked.
      end else if (locked) begin
        running     <= running_next;
        flagged_run <= (flagged && !moving) ? flagged_run + 1'b1 : '0;
        if (slipped || (flagged && !moving && flagged_run == FLAG_BITS'(FLAGGED_CYCLES - 1))) begin
          lost        <= 1'b1;
          running     <= '0;
          streak      <= '0;
          flagged_run <= '0;
        end

      // TRACK
      end else if (flagged || slipped) begin
        running <= '0;
        streak  <= '0;
      end else begin
        running <= running_next;
        if (!found) begin
          streak <= streak + 1'b1;
          if (streak == STREAK_BITS'(LOCK_CYCLES - 1)) found <= 1'b1;
        end
      end
    end

endmodule
