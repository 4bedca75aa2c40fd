// APB registers of the clock generator, in the pclk domain.
module pll_registers
  import pll_pkg::*;
(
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

  input  logic [11:0] status_async,   // band, cal_fail, loss of lock, lock, state from the reference domain
  output logic [2:0]  control,        // relock on loss, standby, enable
  output logic [3:0]  ratio,          // N
  output logic [2:0]  icp,
  output logic        ratio_toggle,   // changes on every accepted ratio write
  output logic        clear_toggle    // changes on every write of one to the loss-of-lock bit
);

  logic [11:0] status;
  logic        access;
  logic        write_error;
  logic        read_error;
  logic [31:0] read_value;
  logic        icp_accepted;

  pll_bus_sync #(.WIDTH(12)) status_sync (.clk(pclk), .rst_n(presetn), .d(status_async), .q(status));

  // DECODE
  assign icp_accepted = ICP_ACCEPTED[pwdata[2:0]];

  always_comb begin
    access      = psel && penable;
    write_error = 1'b0;
    read_error  = 1'b0;
    read_value  = '0;
    case (paddr)
      ADDRESS_CONTROL: read_value = {29'd0, control};
      ADDRESS_RATIO: begin
        read_value  = {28'd0, ratio};
        write_error = pwdata < 32'd8 || pwdata > 32'd12;
      end
      ADDRESS_ICP: begin
        read_value  = {29'd0, icp};
        write_error = pwdata > 32'd7 || !icp_accepted;
      end
      ADDRESS_STATUS: read_value = {20'd0, status};
      default: begin
        write_error = 1'b1;
        read_error  = 1'b1;
      end
    endcase
  end

  assign pready  = 1'b1;
  assign pslverr = access && (pwrite ? write_error : read_error);
  assign prdata  = (psel && !pwrite) ? read_value : '0;

  // WRITES
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      control      <= CONTROL_RESET;
      ratio        <= RATIO_RESET;
      icp          <= ICP_RESET;
      ratio_toggle <= 1'b0;
      clear_toggle <= 1'b0;
    end else if (access && pwrite && !write_error) begin
      case (paddr)
        ADDRESS_CONTROL: control <= pwdata[2:0];
        ADDRESS_RATIO: begin
          ratio        <= pwdata[3:0];
          ratio_toggle <= !ratio_toggle;
        end
        ADDRESS_ICP:     icp <= pwdata[2:0];
        ADDRESS_STATUS:  if (pwdata[4]) clear_toggle <= !clear_toggle;
        default: ;
      endcase
    end

endmodule
