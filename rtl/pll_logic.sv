// Control logic of the clock generator: sequencer, band search, lock detector, standby and APB registers.
module pll_logic
  import pll_pkg::*;
(
  // REFERENCE DOMAIN
  input  logic        ref_clk,
  input  logic        rst_n,

  // ANALOG TOP
  output logic [3:0]  band,
  output logic [2:0]  ratio,
  output logic [2:0]  icp,
  output logic        ring_en,
  output logic        pump_en,
  output logic        preset,
  output logic        div_rstb,
  input  logic        cnt,
  input  logic        ph_early,
  input  logic        ph_late,
  input  logic        vc_low,
  input  logic        vc_high,

  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // FLAGS
  output logic        lock,
  output logic        loss_of_lock,
  output logic        cal_fail
);

  logic ref_rst_n;

  logic [2:0] control_pclk;
  logic [3:0] ratio_pclk;
  logic [2:0] icp_pclk;
  logic       ratio_toggle;
  logic       clear_toggle;
  logic [11:0] status;

  logic [2:0] control;
  logic [3:0] ratio_setting;
  logic       search_request;
  logic       clear_loss;

  logic [COUNT_BITS-1:0] gray;
  logic [COUNT_BITS-1:0] count;
  logic                  flag_early, flag_late, flag_low, flag_high;

  logic [2:0] state;
  logic       search_start, search_done, search_failed;
  logic [3:0] search_band;
  logic       track_load, track_failed, track_moving;
  logic [3:0] track_band, track_base;
  logic       detector_active, lock_found, lock_lost;
  logic       locked_state;
  logic [COUNT_BITS-1:0] expected_window;
  logic [1:0] expected_cycle;

  pll_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));

  // REGISTERS
  pll_registers registers (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr),
    .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .status_async(status), .control(control_pclk), .ratio(ratio_pclk), .icp(icp_pclk),
    .ratio_toggle(ratio_toggle), .clear_toggle(clear_toggle)
  );

  // PCLK TO REFERENCE CROSSINGS
  pll_sync #(.WIDTH(3), .RESET_VALUE(CONTROL_RESET)) control_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(control_pclk), .q(control)
  );
  pll_bus_sync #(.WIDTH(4), .RESET_VALUE(RATIO_RESET)) ratio_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(ratio_pclk), .q(ratio_setting)
  );
  pll_bus_sync #(.WIDTH(3), .RESET_VALUE(ICP_RESET)) icp_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(icp_pclk), .q(icp)
  );
  pll_toggle_sync ratio_write (.clk(ref_clk), .rst_n(ref_rst_n), .toggle(ratio_toggle), .pulse(search_request));
  pll_toggle_sync loss_clear (.clk(ref_clk), .rst_n(ref_rst_n), .toggle(clear_toggle), .pulse(clear_loss));

  // CNT TO REFERENCE CROSSING
  pll_gray_counter #(.WIDTH(COUNT_BITS)) cnt_counter (.cnt(cnt), .rst_n(rst_n), .gray(gray));
  pll_count_monitor #(.WIDTH(COUNT_BITS)) cnt_monitor (.ref_clk(ref_clk), .rst_n(ref_rst_n), .gray(gray), .count(count));

  // ANALOG FLAGS
  pll_sync #(.WIDTH(4)) flag_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({ph_early, ph_late, vc_low, vc_high}), .q({flag_early, flag_late, flag_low, flag_high})
  );

  // Two CNT cycles per FB cycle for N = 8 to 11 and three for N = 12
  assign expected_cycle  = 2'd2 + {1'b0, ratio[2]};
  assign expected_window = COUNT_BITS'(WINDOW_CYCLES) * COUNT_BITS'(expected_cycle);

  // SEQUENCE
  pll_sequencer sequencer (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .enable(control[0]), .standby(control[1]), .relock_enable(control[2]),
    .search_request(search_request), .clear_loss(clear_loss), .ratio_setting(ratio_setting),
    .vc_low(flag_low), .vc_high(flag_high),
    .search_start(search_start), .search_done(search_done), .search_failed(search_failed),
    .track_failed(track_failed), .track_moving(track_moving),
    .detector_active(detector_active), .lock_found(lock_found), .lock_lost(lock_lost),
    .ratio(ratio), .ring_en(ring_en), .pump_en(pump_en), .preset(preset), .div_rstb(div_rstb),
    .state(state), .lock(lock), .loss_of_lock(loss_of_lock), .cal_fail(cal_fail)
  );

  pll_band_search search (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .start(search_start), .count(count), .expected(expected_window),
    .band(search_band), .done(search_done), .failed(search_failed)
  );

  pll_band_tracker tracker (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .load(track_load), .load_band(search_band),
    .active(detector_active), .vc_low(flag_low), .vc_high(flag_high),
    .band(track_band), .base(track_base), .moving(track_moving), .failed(track_failed)
  );

  // Icarus 13 reads a package constant compared in a port connection as false, so the compare is a net of its own
  assign locked_state = state == STATE_LOCKED;

  pll_lock_detector detector (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .active(detector_active), .locked(locked_state), .moving(track_moving),
    .count(count), .expected(expected_cycle), .ph_early(flag_early), .ph_late(flag_late),
    .found(lock_found), .lost(lock_lost)
  );

  // The tracker takes the band on the edge that ends the search, so the band output never steps back to its old code
  assign track_load = search_done && !search_failed;

  // BAND OUTPUT
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) band <= 4'd8;
    else            band <= (state == STATE_PRESET || state == STATE_SEARCH) ? search_band : track_band;

  assign status = {track_moving ? track_base : band, 2'b00, cal_fail, loss_of_lock, lock, state};

endmodule
