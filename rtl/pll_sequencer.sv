// Start-up, search, tracking, lock and standby sequence, clocked by the reference.
module pll_sequencer
  import pll_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,

  // SETTINGS AND REQUESTS
  input  logic       enable,
  input  logic       standby,
  input  logic       relock_enable,
  input  logic       search_request,  // one-cycle pulse on an accepted ratio write
  input  logic       clear_loss,      // one-cycle pulse on a write-one-to-clear
  input  logic [3:0] ratio_setting,   // N, 8 to 12

  // ANALOG FLAGS, SYNCHRONISED
  input  logic       vc_low,
  input  logic       vc_high,

  // SEARCH, TRACKER AND LOCK DETECTOR
  output logic       search_start,
  input  logic       search_done,
  input  logic       search_failed,
  input  logic       track_failed,
  input  logic       track_moving,
  output logic       detector_active,
  input  logic       lock_found,
  input  logic       lock_lost,

  // ANALOG CONTROLS
  output logic [2:0] ratio,
  output logic       ring_en,
  output logic       pump_en,
  output logic       preset,
  output logic       div_rstb,

  // STATUS
  output logic [2:0] state,
  output logic       lock,
  output logic       loss_of_lock,
  output logic       cal_fail
);

  logic [6:0] timer;
  logic [1:0] start_step;     // 0 divider held, 1 divider released, 2 pump on
  logic       waking;
  logic       search_pending;
  logic       band_valid;

  assign detector_active = (state == STATE_TRACK && start_step == 2'd2) || state == STATE_LOCKED;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state          <= STATE_RESET;
      timer          <= '0;
      start_step     <= '0;
      waking         <= 1'b0;
      search_pending <= 1'b0;
      band_valid     <= 1'b0;
      ratio          <= 3'(RATIO_RESET - 4'd8);
      ring_en        <= 1'b0;
      pump_en        <= 1'b0;
      preset         <= 1'b0;
      div_rstb       <= 1'b0;
      lock           <= 1'b0;
      loss_of_lock   <= 1'b0;
      cal_fail       <= 1'b0;
      search_start   <= 1'b0;
    end else begin
      search_start <= 1'b0;

      if (search_request) search_pending <= 1'b1;
      if (clear_loss)     loss_of_lock   <= 1'b0;
      if (track_failed)   cal_fail       <= 1'b1;

      if (!enable) begin
        state      <= STATE_RESET;
        band_valid <= 1'b0;
        ring_en    <= 1'b0;
        pump_en    <= 1'b0;
        preset     <= 1'b0;
        div_rstb   <= 1'b0;
        lock       <= 1'b0;

      end else begin
        case (state)
          STATE_RESET: begin
            state <= STATE_BIAS_WAIT;
            timer <= '0;
          end

          STATE_BIAS_WAIT: begin
            timer <= timer + 1'b1;
            if (timer == 7'(BIAS_WAIT_CYCLES - 1)) enter_preset();
          end

          // Ring starting, VCTRL driven to VMID, divider held while the ratio may still change
          STATE_PRESET: begin
            timer <= timer + 1'b1;
            ratio <= 3'(ratio_setting - 4'd8);
            if (timer == 7'(PRESET_CYCLES - 1)) begin
              state        <= STATE_SEARCH;
              div_rstb     <= 1'b1;
              search_start <= 1'b1;
            end
          end

          // A failed search parks here with the pump off until a ratio write or standby
          STATE_SEARCH: begin
            if (search_request || search_pending) begin
              enter_preset();
            end else if (search_done && search_failed) begin
              cal_fail <= 1'b1;
              div_rstb <= 1'b0;
              ring_en  <= 1'b0;
            end else if (search_done) begin
              band_valid <= 1'b1;
              enter_track(2'd0);
            end else if (standby && !ring_en) begin
              enter_standby();
            end
          end

          STATE_TRACK, STATE_LOCKED: begin
            if (start_step == 2'd0) begin
              start_step <= 2'd1;
              div_rstb   <= 1'b1;
            end else if (start_step == 2'd1) begin
              start_step <= 2'd2;
              pump_en    <= 1'b1;
            end

            // Standby waits for a band move to finish, so the wake starts from a filter charge that fits one band
            if (search_request || search_pending) begin
              enter_preset();
            end else if (standby && !track_moving) begin
              enter_standby();
            end else if (state == STATE_TRACK && lock_found) begin
              state <= STATE_LOCKED;
              lock  <= 1'b1;
            end else if (state == STATE_LOCKED && lock_lost) begin
              lock         <= 1'b0;
              loss_of_lock <= 1'b1;
              if (relock_enable) enter_preset();
              else               state <= STATE_TRACK;
            end
          end

          // Wake straight back into TRACK unless the filter has left its window or the band is stale
          STATE_STANDBY: begin
            if (standby) begin
              waking  <= 1'b0;
              ring_en <= 1'b0;
            end else if (!waking && (vc_low || vc_high || !band_valid || search_pending)) begin
              enter_preset();
            end else if (!waking) begin
              waking  <= 1'b1;
              ring_en <= 1'b1;
              timer   <= '0;
            end else begin
              timer <= timer + 1'b1;
              if (timer == 7'(RING_START_CYCLES - 1)) begin
                div_rstb <= 1'b1;
                enter_track(2'd1);
              end
            end
          end

          default: state <= STATE_RESET;
        endcase
      end
    end

  // STATE ENTRY
  task automatic enter_preset();
    state          <= STATE_PRESET;
    timer          <= '0;
    search_pending <= 1'b0;
    band_valid     <= 1'b0;
    cal_fail       <= 1'b0;
    lock           <= 1'b0;
    ring_en        <= 1'b1;
    preset         <= 1'b1;
    pump_en        <= 1'b0;
    div_rstb       <= 1'b0;
  endtask

  task automatic enter_track(input logic [1:0] step);
    state      <= STATE_TRACK;
    start_step <= step;
    preset     <= 1'b0;
  endtask

  task automatic enter_standby();
    state    <= STATE_STANDBY;
    timer    <= '0;
    waking   <= 1'b0;
    lock     <= 1'b0;
    ring_en  <= 1'b0;
    pump_en  <= 1'b0;
    preset   <= 1'b0;
    div_rstb <= 1'b0;
  endtask

endmodule
