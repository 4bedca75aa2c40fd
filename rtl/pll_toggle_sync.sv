// One-cycle pulse for each change of a toggle from another clock domain.
module pll_toggle_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic pulse
);

  logic sampled;
  logic previous;

  pll_sync #(.WIDTH(1)) bits (.clk(clk), .rst_n(rst_n), .d(toggle), .q(sampled));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) previous <= 1'b0;
    else        previous <= sampled;

  assign pulse = sampled ^ previous;

endmodule
