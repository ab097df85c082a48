// Register block of the loop's control logic, sixteen 16-bit registers on a 4-bit address.
`timescale 1ns / 1ps

module regs
  import pllctl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,         // asserted asynchronously, released on clk
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  // CONTROL AND SETTINGS
  output logic        auto,
  output logic        restart,       // one cycle after a write of CONTROL bit 1
  output logic        band_override,
  output logic        code_override,
  output logic        trim_override,
  output logic [1:0]  ratio,
  output logic [7:0]  ki,
  output logic [7:0]  kf,
  output logic [7:0]  kp,
  output logic [15:0] trim16,
  output logic [15:0] trim18,
  output logic [15:0] trim20,
  output logic [4:0]  band_set,
  output logic [3:0]  ptrim_set,
  output logic [8:0]  code_set,

  // STATUS
  input  logic        locked,
  input  logic        busy,
  input  logic        failed,
  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic [2:0]  error,
  input  logic [8:0]  code,
  input  logic [3:0]  ptrim,
  input  logic [9:0]  count,
  input  logic [7:0]  hops,
  input  logic [7:0]  losses
);

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      auto          <= 1'b1;
      restart       <= 1'b0;
      band_override <= 1'b0;
      code_override <= 1'b0;
      trim_override <= 1'b0;
      ratio         <= 2'd2;
      ki            <= KI_RESET;
      kf            <= KF_RESET;
      kp            <= KP_RESET;
      trim16        <= TRIM16_RESET;
      trim18        <= TRIM18_RESET;
      trim20        <= TRIM20_RESET;
      band_set      <= 5'd0;
      ptrim_set     <= 4'd0;
      code_set      <= 9'd256;
    end else begin
      restart <= we && addr == ADDR_CONTROL && wdata[1];
      if (we) begin
        case (addr)
          ADDR_CONTROL: begin
            auto          <= wdata[0];
            band_override <= wdata[2];
            code_override <= wdata[3];
            trim_override <= wdata[4];
          end
          ADDR_RATIO:   ratio <= wdata[1:0];
          ADDR_GAIN_I:  ki <= wdata[7:0];
          ADDR_GAIN_F:  {kp, kf} <= wdata;
          ADDR_TRIM16:  trim16 <= wdata;
          ADDR_TRIM18:  trim18 <= wdata;
          ADDR_TRIM20:  trim20 <= wdata;
          ADDR_BANDSET: {ptrim_set, band_set} <= {wdata[11:8], wdata[4:0]};
          ADDR_CODESET: code_set <= wdata[8:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  // Reads give 0 while reset is asserted, whatever the address.
  logic [15:0] selected;

  always_comb begin
    case (addr)
      ADDR_CONTROL:  selected = {11'd0, trim_override, code_override, band_override, 1'b0, auto};
      ADDR_RATIO:    selected = {14'd0, ratio};
      ADDR_GAIN_I:   selected = {8'd0, ki};
      ADDR_GAIN_F:   selected = {kp, kf};
      ADDR_TRIM16:   selected = trim16;
      ADDR_TRIM18:   selected = trim18;
      ADDR_TRIM20:   selected = trim20;
      ADDR_BANDSET:  selected = {4'd0, ptrim_set, 3'd0, band_set};
      ADDR_CODESET:  selected = {7'd0, code_set};
      ADDR_STATUS:   selected = {error, band, state, 1'b0, failed, busy, locked};
      ADDR_READBACK: selected = {ptrim, 3'd0, code};
      ADDR_COUNT:    selected = {6'd0, count};
      ADDR_EVENTS:   selected = {losses, hops};
      default:       selected = 16'd0;
    endcase
  end

  assign rdata = rst_n ? selected : 16'd0;

endmodule
