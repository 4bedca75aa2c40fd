// CNT edges counted in each reference cycle, read from the Gray counter.
module pll_count_monitor #(
  parameter int WIDTH = 8
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_sampled;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] previous;

  pll_sync #(.WIDTH(WIDTH)) gray_sync (.clk(ref_clk), .rst_n(rst_n), .d(gray), .q(gray_sampled));

  // GRAY TO BINARY
  always_comb
    for (int i = 0; i < WIDTH; i++) binary[i] = ^(gray_sampled >> i);

  // A sample caught mid-edge reads one low, and the next cycle reads one high, so counts summed over
  // consecutive cycles stay exact.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      count    <= '0;
    end else begin
      previous <= binary;
      count    <= binary - previous;
    end

endmodule
