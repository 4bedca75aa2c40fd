// Band moves by one code in lock, ramped in by a first-order sigma-delta dither.
module pll_band_tracker
  import pll_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       load,       // take the searched band
  input  logic [3:0] load_band,
  input  logic       active,     // pump running in TRACK or LOCKED
  input  logic       vc_low,
  input  logic       vc_high,
  output logic [3:0] band,       // to the ring, dithered during a move
  output logic [3:0] base,       // settled code
  output logic       moving,
  output logic       failed      // one-cycle pulse
);

  localparam int PERSIST_BITS = $clog2(PERSIST_CYCLES + 1);

  logic [3:0]              target;
  logic [RAMP_BITS-1:0]    density;
  logic [RAMP_BITS-1:0]    accumulator;
  logic [RAMP_BITS:0]      sum;
  logic [PERSIST_BITS-1:0] persist;
  logic                    persist_up;
  logic                    last_valid;
  logic                    last_up;

  logic asked;
  logic up;
  logic at_end;
  logic persisted;

  always_comb begin
    asked     = vc_low ^ vc_high;
    up        = vc_high;
    at_end    = up ? (base == 4'd15) : (base == 4'd0);
    persisted = asked && up == persist_up && persist == PERSIST_BITS'(PERSIST_CYCLES - 1);
    sum       = {1'b0, accumulator} + {1'b0, density};
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band        <= 4'd8;
      base        <= 4'd8;
      target      <= 4'd8;
      density     <= '0;
      accumulator <= '0;
      persist     <= '0;
      persist_up  <= 1'b0;
      last_valid  <= 1'b0;
      last_up     <= 1'b0;
      moving      <= 1'b0;
      failed      <= 1'b0;
    end else begin
      failed <= 1'b0;

      if (load) begin
        band       <= load_band;
        base       <= load_band;
        moving     <= 1'b0;
        persist    <= '0;
        last_valid <= 1'b0;

      // A new search or a disable ends a move on the old code
      end else if (!active) begin
        band    <= base;
        moving  <= 1'b0;
        persist <= '0;

      // RAMP
      end else if (moving) begin
        density     <= density + 1'b1;
        accumulator <= sum[RAMP_BITS-1:0];
        band        <= sum[RAMP_BITS] ? target : base;
        if (&density) begin
          base   <= target;
          band   <= target;
          moving <= 1'b0;
        end

      // MOVE REQUEST
      end else if (persisted) begin
        persist    <= '0;
        last_valid <= 1'b1;
        last_up    <= up;
        if (at_end) begin
          failed <= 1'b1;
        end else begin
          failed      <= last_valid && last_up == up;
          target      <= up ? base + 1'b1 : base - 1'b1;
          density     <= '0;
          accumulator <= '0;
          moving      <= 1'b1;
        end

      end else begin
        band       <= base;
        persist_up <= up;
        if (!asked)                persist <= '0;
        else if (up != persist_up) persist <= PERSIST_BITS'(1);
        else                       persist <= persist + 1'b1;
      end
    end

endmodule
