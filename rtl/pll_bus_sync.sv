// Crossing of a slowly changing bus, taken only once two samples in a row agree.
module pll_bus_sync #(
  parameter int               WIDTH       = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] sampled;
  logic [WIDTH-1:0] previous;

  pll_sync #(.WIDTH(WIDTH), .RESET_VALUE(RESET_VALUE)) bits (
    .clk(clk), .rst_n(rst_n), .d(d), .q(sampled)
  );

  // The bits of one change can land in different cycles, so a value seen once may be a mix of old and new.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= RESET_VALUE;
      q        <= RESET_VALUE;
    end else begin
      previous <= sampled;
      if (sampled == previous) q <= sampled;
    end

endmodule
