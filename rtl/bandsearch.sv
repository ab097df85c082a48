// Binary search of the oscillator band on the band counter, then a walk to the nearer of the two bands about the target.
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
  output logic       bottom,      // the DAC at the bottom of its span, the middle half of the gate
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
  logic [2:0] bit_index;
  logic [4:0] prefix;
  logic [4:0] prev_band;          // band of the count before this one

  // LAST SLOW AND FAST COUNTS
  logic [9:0] slow_count, fast_count;

  // WALK AFTER THE BINARY SEARCH
  // The tail still moves toward each new band while the gate is open, so every count leans
  // toward the band counted before it, by up to a third of a band at ss for a neighbour and
  // by far more after the binary search's long jumps. The walk therefore counts neighbours,
  // one band at a time, until the target lies between two of them, and recounts the first of
  // the two from the second if need be, so that both counts lean toward each other by the
  // same amount and the nearer band is still the one nearer the target.
  logic       walking;
  logic       walk_up;            // the walk goes up, as the band before it read slow
  logic       recount;            // this count repeats held_band's from the other side
  logic [4:0] held_band;          // band counted before this one in the walk
  logic [9:0] held_count;
  logic       held_side;          // held_count was taken coming from this band's side
  logic [4:0] next_band;

  // DECISION
  // miss is this count's distance from the target and held_miss that of the held count.
  // band_step is the step beside an end band: band 31 against the slow count before it,
  // band 0 against the fast count before it. An end band is kept while its miss is within
  // its own step or within reach, a 32nd of the target (3.1%), which the DAC covers from the
  // preset code at every corner.
  logic               slow, end_band, nearer_held;
  logic signed [11:0] miss, held_miss, band_step, reach, allowed;

  assign slow        = last_count < target;
  assign miss        = slow ? 12'(target) - 12'(last_count) : 12'(last_count) - 12'(target);
  assign held_miss   = held_count < target ? 12'(target) - 12'(held_count)
                                           : 12'(held_count) - 12'(target);
  assign band_step   = slow ? 12'(last_count) - 12'(slow_count)
                            : 12'(fast_count) - 12'(last_count);
  assign reach       = 12'(target >> 5);
  assign allowed     = band_step > reach ? band_step : reach;
  assign end_band    = slow ? band == 5'd31 : band == 5'd0;
  assign next_band   = slow ? band + 5'd1 : band - 5'd1;
  assign nearer_held = held_miss < miss || (held_miss == miss && held_band < band);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= STAGE_SETTLE;
      timer      <= 7'd0;
      bit_index  <= 3'd4;
      prefix     <= 5'd0;
      band       <= 5'd16;
      gate       <= 1'b0;
      bottom     <= 1'b0;
      cclear     <= 1'b0;
      done       <= 1'b0;
      error      <= ERROR_NONE;
      prev_band  <= 5'd16;
      slow_count <= 10'd0;
      fast_count <= 10'd0;
      walking    <= 1'b0;
      walk_up    <= 1'b0;
      recount    <= 1'b0;
      held_band  <= 5'd0;
      held_count <= 10'd0;
      held_side  <= 1'b0;
      last_count <= 10'd0;
    end else if (!run) begin
      stage      <= STAGE_SETTLE;
      timer      <= 7'd0;
      bit_index  <= 3'd4;
      prefix     <= 5'd0;
      band       <= 5'd16;
      gate       <= 1'b0;
      bottom     <= 1'b0;
      cclear     <= 1'b0;
      done       <= 1'b0;
      error      <= ERROR_NONE;
      prev_band  <= 5'd16;
      slow_count <= 10'd0;
      fast_count <= 10'd0;
      walking    <= 1'b0;
      walk_up    <= 1'b0;
      recount    <= 1'b0;
      held_band  <= 5'd0;
      held_count <= 10'd0;
      held_side  <= 1'b0;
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
          if (timer == 7'(GATE_CYCLES / 4 - 1))
            bottom <= 1'b1;
          if (timer == 7'(3 * GATE_CYCLES / 4 - 1))
            bottom <= 1'b0;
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
          prev_band <= band;
          if (slow)
            slow_count <= last_count;
          else
            fast_count <= last_count;

          if (!walking && bit_index != 3'd0) begin
            prefix    <= slow ? band : prefix;
            band      <= (slow ? band : prefix) | (5'd1 << (bit_index - 3'd1));
            bit_index <= bit_index - 3'd1;
            stage     <= STAGE_SETTLE;
          end else if (recount) begin
            stage <= STAGE_DONE;
            done  <= 1'b1;
            if (nearer_held)
              band <= held_band;
          end else if (!walking || slow == walk_up) begin
            // The target lies beyond this band, or the binary search has just ended.
            if (end_band) begin
              stage <= STAGE_DONE;
              done  <= 1'b1;
              if (band_step <= 12'sd0 || miss > allowed)
                error <= slow ? ERROR_ABOVE_TOP : ERROR_BELOW;
            end else begin
              walking    <= 1'b1;
              walk_up    <= slow;
              held_band  <= band;
              held_count <= last_count;
              held_side  <= !walking && prev_band == next_band;
              band       <= next_band;
              stage      <= STAGE_SETTLE;
            end
          end else if (held_side) begin
            stage <= STAGE_DONE;
            done  <= 1'b1;
            if (nearer_held)
              band <= held_band;
          end else begin
            recount    <= 1'b1;
            held_band  <= band;
            held_count <= last_count;
            band       <= held_band;
            stage      <= STAGE_SETTLE;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
