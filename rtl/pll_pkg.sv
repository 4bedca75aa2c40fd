// Constants shared by the clock generator's control logic.
package pll_pkg;

  // The loop's bandwidth window holds one pump code, so the register takes code 3 (k = 4) alone.
  localparam logic [7:0] ICP_ACCEPTED = 8'b00001000;

  // SEQUENCER STATES
  localparam logic [2:0] STATE_RESET     = 3'd0;
  localparam logic [2:0] STATE_BIAS_WAIT = 3'd1;
  localparam logic [2:0] STATE_PRESET    = 3'd2;
  localparam logic [2:0] STATE_SEARCH    = 3'd3;
  localparam logic [2:0] STATE_TRACK     = 3'd4;
  localparam logic [2:0] STATE_LOCKED    = 3'd5;
  localparam logic [2:0] STATE_STANDBY   = 3'd6;

  // TIMES IN REFERENCE CYCLES
  localparam int BIAS_WAIT_CYCLES     = 80;  // 2.0 us
  localparam int PRESET_CYCLES        = 12;  // 0.3 us
  localparam int RING_START_CYCLES    = 8;   // 0.2 us
  localparam int SETTLE_CYCLES        = 4;   // 100 ns
  localparam int WINDOW_CYCLES        = 16;
  localparam int START_TIMEOUT_CYCLES = 16;
  localparam int LOCK_CYCLES          = 32;
  localparam int FLAGGED_CYCLES       = 4;
  localparam int PERSIST_CYCLES       = 64;
  localparam int RAMP_BITS            = 10;  // 1024 cycles, 25.6 us

  // COUNTER WIDTH
  localparam int COUNT_BITS = 8;

  // REGISTER MAP
  localparam logic [7:0] ADDRESS_CONTROL = 8'h00;
  localparam logic [7:0] ADDRESS_RATIO   = 8'h04;
  localparam logic [7:0] ADDRESS_ICP     = 8'h08;
  localparam logic [7:0] ADDRESS_STATUS  = 8'h0c;

  // RESET VALUES
  // Start enabled at N = 8, because the system may take pclk from this clock and the slowest output is safe
  // for every consumer until software picks a ratio.
  localparam logic [2:0] CONTROL_RESET = 3'b101;  // relock on loss, no standby, enabled
  localparam logic [3:0] RATIO_RESET   = 4'd8;
  localparam logic [2:0] ICP_RESET     = 3'd3;

endpackage
