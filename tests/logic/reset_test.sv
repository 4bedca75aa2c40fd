`timescale 1ps / 1ps

module reset_test;

  localparam int REF_HALF  = 12500;
  localparam int PCLK_HALF = 5000;
  localparam int CNT_HALF  = 1429;
  localparam int RUN_CYCLES = 800;  // 20 us of reference cycles after release

  logic        ref_clk = 1'b0, pclk = 1'b0, cnt = 1'b0;
  logic        rst_n = 1'b1, presetn = 1'b1;
  logic        ph_early = 1'b0, ph_late = 1'b0, vc_low = 1'b0, vc_high = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;

  wire  [3:0]  band;
  wire  [2:0]  ratio, icp;
  wire         ring_en, pump_en, preset, div_rstb;
  wire  [31:0] prdata;
  wire         pready, pslverr, lock, loss_of_lock, cal_fail;

  pll_logic dut (.*);

  always #REF_HALF  ref_clk = !ref_clk;
  always #PCLK_HALF pclk    = !pclk;
  always #CNT_HALF  cnt     = !cnt;

  // OUTPUT CHECK
  localparam int OUTPUTS = 16;
  logic [OUTPUTS-1:0] unknown = '0;
  bit                 checking = 1'b0;

  task automatic check();
    logic [OUTPUTS-1:0] now;
    now = {^band === 1'bx, ^ratio === 1'bx, ^icp === 1'bx, ^ring_en === 1'bx, ^pump_en === 1'bx,
           ^preset === 1'bx, ^div_rstb === 1'bx, ^prdata === 1'bx, ^pready === 1'bx, ^pslverr === 1'bx,
           ^lock === 1'bx, ^loss_of_lock === 1'bx, ^cal_fail === 1'bx, 3'b000};
    unknown |= now;
  endtask

  always @(ref_clk or pclk) if (checking) check();

  // APB
  task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= write; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  integer seed = 7;
  integer cycle;

  // Analog flags move at random between reference edges, as unsynchronised inputs do.
  always @(negedge ref_clk) begin
    ph_early <= $random(seed) % 8 == 0;
    ph_late  <= $random(seed) % 8 == 0;
    vc_low   <= $random(seed) % 16 == 0;
    vc_high  <= $random(seed) % 16 == 0;
  end

  // Assert both resets with an edge, because a flop that powers up in reset sees no edge to clear it
  initial begin
    #500 rst_n = 1'b0;
    presetn = 1'b0;
    #500 checking = 1'b1;
    #99000 rst_n = 1'b1;
    presetn = 1'b1;

    for (cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      if (cycle % 50 == 0) begin
        access(1'b0, 8'h00, '0);
        access(1'b0, 8'h0c, '0);
        access(1'b0, 8'h10, '0);
        access(1'b1, 8'h04, 32'd12);
        access(1'b1, 8'h08, 32'd7);
      end
      @(posedge ref_clk);
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
