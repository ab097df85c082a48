// Binary search of the oscillator band on the band counter, keeping the nearer of the last two bands.
`timescale 1ns / 1ps

module bandsearch
  import pllctl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,       // asserted asynchronously, released on clk
  input  logic       run,         // low holds the search at its start
  input  logic [9:0] target,
  input  logic [9:0] count,
  output logic [4:0] band,
  output logic       gate,
  output logic       cclear,
  output logic       done,
  output logic [2:0] error,
  output logic [9:0] last_count
);

  typedef enum logic [2:0] {
    STAGE_SETTLE = 3'd0,
    STAGE_CLEAR  = 3'd1,
    STAGE_GATE   = 3'd2,
    STAGE_RIPPLE = 3'd3,
    STAGE_DECIDE = 3'd4,
    STAGE_DONE   = 3'd5
  } stage_t;

  stage_t     stage;
  logic [6:0] timer;
  logic [2:0] bit_index;          // 5 once band 0 is counted after the search
  logic [4:0] prefix;

  // LAST SLOW AND FAST BANDS
  logic       have_slow, have_fast;
  logic [4:0] slow_band, fast_band;
  logic [9:0] slow_count, fast_count;

  // DECISION
  // miss is this count's distance from the target and other that of the last count on
  // the other side. band_step is the step beside an end band: band 31 against the slow
  // band before it, band 0 against the fast band after it. An end band is kept while its
  // miss is within its own step or within reach, a 32nd of the target (3.1%), which the
  // DAC covers from the preset code at every corner.
  logic               slow;
  logic signed [11:0] miss, other, band_step, reach, allowed;

  assign slow      = last_count < target;
  assign miss      = slow ? 12'(target) - 12'(last_count) : 12'(last_count) - 12'(target);
  assign other     = slow ? 12'(fast_count) - 12'(target) : 12'(target) - 12'(slow_count);
  assign band_step = slow ? 12'(last_count) - 12'(slow_count)
                          : 12'(fast_count) - 12'(last_count);
  assign reach     = 12'(target >> 5);
  assign allowed   = band_step > reach ? band_step : reach;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= STAGE_SETTLE;
      timer      <= 7'd0;
      bit_index  <= 3'd4;
      prefix     <= 5'd0;
      band       <= 5'd16;
      gate       <= 1'b0;
      cclear     <= 1'b0;
      done       <= 1'b0;
      error      <= ERROR_NONE;
      have_slow  <= 1'b0;
      have_fast  <= 1'b0;
      slow_band  <= 5'd0;
      fast_band  <= 5'd0;
      slow_count <= 10'd0;
      fast_count <= 10'd0;
      last_count <= 10'd0;
    end else if (!run) begin
      stage      <= STAGE_SETTLE;
      timer      <= 7'd0;
      bit_index  <= 3'd4;
      prefix     <= 5'd0;
      band       <= 5'd16;
      gate       <= 1'b0;
      cclear     <= 1'b0;
      done       <= 1'b0;
      error      <= ERROR_NONE;
      have_slow  <= 1'b0;
      have_fast  <= 1'b0;
      slow_band  <= 5'd0;
      fast_band  <= 5'd0;
      slow_count <= 10'd0;
      fast_count <= 10'd0;
    end else begin
      case (stage)
        STAGE_SETTLE: begin
          timer <= timer + 7'd1;
          if (timer == 7'(BAND_CYCLES - 1)) begin
            timer  <= 7'd0;
            cclear <= 1'b1;
            stage  <= STAGE_CLEAR;
          end
        end

        STAGE_CLEAR: begin
          timer <= timer + 7'd1;
          if (timer == 7'(CLEAR_CYCLES - 1)) begin
            timer  <= 7'd0;
            cclear <= 1'b0;
            gate   <= 1'b1;
            stage  <= STAGE_GATE;
          end
        end

        STAGE_GATE: begin
          timer <= timer + 7'd1;
          if (timer == 7'(GATE_CYCLES - 1)) begin
            timer <= 7'd0;
            gate  <= 1'b0;
            stage <= STAGE_RIPPLE;
          end
        end

        STAGE_RIPPLE: begin
          timer <= timer + 7'd1;
          if (timer == 7'(RIPPLE_CYCLES - 1)) begin
            timer      <= 7'd0;
            last_count <= count;
            stage      <= STAGE_DECIDE;
          end
        end

        STAGE_DECIDE: begin
          if (slow) begin
            have_slow  <= 1'b1;
            slow_band  <= band;
            slow_count <= last_count;
          end else begin
            have_fast  <= 1'b1;
            fast_band  <= band;
            fast_count <= last_count;
          end

          if (bit_index != 3'd0 && bit_index != 3'd5) begin
            prefix    <= slow ? band : prefix;
            band      <= (slow ? band : prefix) | (5'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
            stage     <= STAGE_SETTLE;
          end else if (bit_index == 3'd0 && !slow && !have_slow) begin
            // Every band read fast, so band 0 is counted as well.
            band      <= 5'd0;
            bit_index <= 3'd5;
            stage     <= STAGE_SETTLE;
          end else begin
            stage <= STAGE_DONE;
            done  <= 1'b1;
            if (slow ? !have_fast : !have_slow) begin
              if (band_step <= 12'sd0 || miss > allowed)
                error <= slow ? ERROR_ABOVE_TOP : ERROR_BELOW;
            end else if (miss > other) begin
              band <= slow ? fast_band : slow_band;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
