// Free-running Gray count of CNT rising edges.
module pll_gray_counter #(
  parameter int WIDTH = 8
) (
  input  logic             cnt,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             cnt_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  // The counter stays cleared while CNT stands still, which reads as no count.
  pll_reset_sync reset_sync (.clk(cnt), .rst_n(rst_n), .rst_n_sync(cnt_rst_n));

  assign binary_next = binary + 1'b1;

  // Gray code from a register, so only one bit moves at each edge
  always_ff @(posedge cnt or negedge cnt_rst_n)
    if (!cnt_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

endmodule
