// Integral accumulator of the hybrid loop, with the flag synchronisers and the proportional kick.
`timescale 1ns / 1ps

module integrator (
  input  logic        clk,
  input  logic        rst_n,       // asserted asynchronously, released on clk
  input  logic        run,         // low holds the preset, synchronous to clk
  input  logic        cmp,
  input  logic        upflag,      // asynchronous, sticky
  input  logic        dnflag,      // asynchronous, sticky
  input  logic [7:0]  ki,          // 1/256 code
  input  logic [7:0]  kf,          // 1/8 code
  input  logic [7:0]  kp,          // 1 code
  input  logic [15:0] preset,      // 9.7
  output logic [15:0] word,        // 9.7
  output logic        clear,
  output logic        clamp_low,
  output logic        clamp_high
);

  // LIMITS
  localparam logic signed [19:0] ACC_MIN = 20'sd8192;    // 32.0
  localparam logic signed [19:0] ACC_MAX = 20'sd122879;  // 479 + 255/256

  function automatic logic [16:0] limit(input logic signed [19:0] value);
    if (value < ACC_MIN)
      return ACC_MIN[16:0];
    else if (value > ACC_MAX)
      return ACC_MAX[16:0];
    else
      return value[16:0];
  endfunction

  // COMPARATOR SAMPLE
  logic cmp_q;

  // FLAG SYNCHRONISERS
  (* async_reg = "true" *) logic up_meta, up_sync;
  (* async_reg = "true" *) logic dn_meta, dn_sync;
  logic [1:0] blank;

  logic read, up, dn;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_q   <= 1'b0;
      up_meta <= 1'b0;
      up_sync <= 1'b0;
      dn_meta <= 1'b0;
      dn_sync <= 1'b0;
    end else if (!run) begin
      cmp_q   <= 1'b0;
      up_meta <= 1'b0;
      up_sync <= 1'b0;
      dn_meta <= 1'b0;
      dn_sync <= 1'b0;
    end else begin
      cmp_q   <= cmp;
      up_meta <= upflag;
      up_sync <= up_meta;
      dn_meta <= dnflag;
      dn_sync <= dn_meta;
    end
  end

  // A cleared flag takes two more cycles to leave the synchroniser, so both
  // outputs are ignored for two cycles after a read to count each flag once.
  assign read = (up_sync | dn_sync) & (blank == 2'd0);
  assign up   = read & up_sync;
  assign dn   = read & dn_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clear <= 1'b0;
      blank <= 2'd0;
    end else if (!run) begin
      clear <= 1'b0;
      blank <= 2'd0;
    end else begin
      clear <= read;
      blank <= read ? 2'd2 : (blank == 2'd0 ? 2'd0 : blank - 2'd1);
    end
  end

  // ACCUMULATOR
  // The accumulator carries one bit below the 9.7 word, so the least KI is 1/256 code.
  logic signed [19:0] bang, frequency, kick, sum, with_kick;
  logic [16:0] acc, acc_next, start;
  logic [15:0] word_next;

  assign bang      = cmp_q ? $signed({12'd0, ki}) : -$signed({12'd0, ki});
  assign frequency = (up & ~dn) ? $signed({7'd0, kf, 5'd0}) :
                     (dn & ~up) ? -$signed({7'd0, kf, 5'd0}) : 20'sd0;
  assign kick      = (up & ~dn) ? $signed({4'd0, kp, 8'd0}) :
                     (dn & ~up) ? -$signed({4'd0, kp, 8'd0}) : 20'sd0;
  assign sum       = $signed({3'd0, acc}) + bang + frequency;
  assign acc_next  = limit(sum);
  assign with_kick = $signed({3'd0, acc_next}) + kick;
  assign start     = limit($signed({3'd0, preset, 1'b0}));
  assign word_next = 16'(limit(with_kick) >> 1);

  // The asynchronous reset loads a constant, as the kit's flops need, and the preset is
  // loaded while run is low. A user of the word must hold run low for an edge after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc        <= ACC_MIN[16:0];
      word       <= ACC_MIN[16:1];
      clamp_low  <= 1'b0;
      clamp_high <= 1'b0;
    end else if (!run) begin
      acc        <= start;
      word       <= start[16:1];
      clamp_low  <= 1'b0;
      clamp_high <= 1'b0;
    end else begin
      acc        <= acc_next;
      word       <= word_next;
      clamp_low  <= sum <= ACC_MIN;
      clamp_high <= sum >= ACC_MAX;
    end
  end

endmodule
