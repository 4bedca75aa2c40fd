// Binary search for the band whose CNT count over a window lies nearest the target.
module pll_band_search
  import pll_pkg::*;
(
  input  logic                  ref_clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic [COUNT_BITS-1:0] count,     // CNT edges in the last reference cycle
  input  logic [COUNT_BITS-1:0] expected,  // target count over one window
  output logic [3:0]            band,
  output logic                  done,
  output logic                  failed
);

  localparam int TOTAL_BITS = COUNT_BITS + 4;

  localparam logic [1:0] PHASE_IDLE   = 2'd0;
  localparam logic [1:0] PHASE_SETTLE = 2'd1;
  localparam logic [1:0] PHASE_START  = 2'd2;
  localparam logic [1:0] PHASE_WINDOW = 2'd3;

  logic [1:0]            phase;
  logic [4:0]            timer;
  logic [1:0]            bit_index;
  logic                  bottom_step;
  logic [TOTAL_BITS-1:0] window_count;

  // Nearest bands found so far on each side of the target
  logic                  below_valid, above_valid;
  logic [3:0]            below_band, above_band;
  logic [TOTAL_BITS-1:0] below_count, above_count;

  logic [TOTAL_BITS-1:0] window_total;
  logic [TOTAL_BITS-1:0] target;
  logic                  slow;
  logic                  below_valid_next, above_valid_next;
  logic [3:0]            below_band_next, above_band_next;
  logic [TOTAL_BITS-1:0] below_count_next, above_count_next;
  logic [TOTAL_BITS-1:0] below_error, above_error;
  logic [3:0]            choice;
  logic                  beyond;
  logic                  last_step;
  logic [3:0]            kept;

  // STEP RESULT
  always_comb begin
    window_total = window_count + TOTAL_BITS'(count);
    target       = TOTAL_BITS'(expected);
    slow         = window_total < target;

    below_valid_next = below_valid | slow;
    below_band_next  = slow ? band : below_band;
    below_count_next = slow ? window_total : below_count;
    above_valid_next = above_valid | !slow;
    above_band_next  = slow ? above_band : band;
    above_count_next = slow ? above_count : window_total;

    below_error = target - below_count_next;
    above_error = above_count_next - target;

    // The search fails on an end band that counts more than an eighth off the target
    if (below_valid_next && above_valid_next) begin
      choice = (below_error <= above_error) ? below_band_next : above_band_next;
      beyond = 1'b0;
    end else if (below_valid_next) begin
      choice = below_band_next;
      beyond = below_error > (target >> 3);
    end else begin
      choice = above_band_next;
      beyond = above_error > (target >> 3);
    end

    last_step = bottom_step || (bit_index == 2'd0 && below_valid_next);
    kept      = slow ? band : band & ~(4'b0001 << bit_index);
  end

  // SEARCH STEPS
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PHASE_IDLE;
      timer        <= '0;
      bit_index    <= 2'd3;
      bottom_step  <= 1'b0;
      window_count <= '0;
      below_valid  <= 1'b0;
      above_valid  <= 1'b0;
      below_band   <= '0;
      above_band   <= '0;
      below_count  <= '0;
      above_count  <= '0;
      band         <= 4'd8;
      done         <= 1'b0;
      failed       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        phase       <= PHASE_SETTLE;
        timer       <= '0;
        bit_index   <= 2'd3;
        bottom_step <= 1'b0;
        below_valid <= 1'b0;
        above_valid <= 1'b0;
        band        <= 4'd8;
        failed      <= 1'b0;
      end else begin
        case (phase)
          PHASE_SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == 5'(SETTLE_CYCLES - 1)) begin
              phase <= PHASE_START;
              timer <= '0;
            end
          end

          // Open the window on the first count, and give up if CNT never starts
          PHASE_START: begin
            timer <= timer + 1'b1;
            if (count != '0) begin
              phase        <= PHASE_WINDOW;
              timer        <= '0;
              window_count <= '0;
            end else if (timer == 5'(START_TIMEOUT_CYCLES - 1)) begin
              phase  <= PHASE_IDLE;
              done   <= 1'b1;
              failed <= 1'b1;
            end
          end

          PHASE_WINDOW: begin
            timer        <= timer + 1'b1;
            window_count <= window_total;
            if (timer == 5'(WINDOW_CYCLES - 1)) begin
              timer       <= '0;
              below_valid <= below_valid_next;
              below_band  <= below_band_next;
              below_count <= below_count_next;
              above_valid <= above_valid_next;
              above_band  <= above_band_next;
              above_count <= above_count_next;

              if (window_total == '0) begin
                phase  <= PHASE_IDLE;
                done   <= 1'b1;
                failed <= 1'b1;
              end else if (last_step) begin
                phase  <= PHASE_IDLE;
                band   <= choice;
                done   <= 1'b1;
                failed <= beyond;
              end else if (bit_index == 2'd0) begin
                // Every trial ran fast, so band 0 is measured as well
                phase       <= PHASE_SETTLE;
                bottom_step <= 1'b1;
                band        <= 4'd0;
              end else begin
                phase     <= PHASE_SETTLE;
                bit_index <= bit_index - 1'b1;
                band      <= kept | (4'b0001 << (bit_index - 1'b1));
              end
            end
          end

          default: ;
        endcase
      end
    end

endmodule
