// Reset values, timing and codes shared by the control logic and its testbenches.
`timescale 1ns / 1ps

package pllctl_pkg;

  // LOOP GAINS
  // KI is the least step, sized for the smallest phase-error rms in lock (DR9). KF and KP
  // damp frequency acquisition. Near the preset a code moves the ring 1.2 to 1.3 times as
  // far as at code 256, and KP of 19 or more limit-cycled about the narrow window at ff
  // while 12 missed lock at ss, so KP is 16 (the logic bench around the model). With the
  // junction capacitance the integral varactor's gain rose by about a sixth, and KF of 8
  // limit-cycled in FREQ at ff and N = 20 until the acquisition time-out, so KF is 4.
  localparam logic [7:0] KI_RESET = 8'd1;    // 1/256 code a comparator decision
  localparam logic [7:0] KF_RESET = 8'd4;    // 1/8 code a flag read
  localparam logic [7:0] KP_RESET = 8'd16;   // codes for one cycle

  // TRIM TABLE
  // Each register holds one 4-bit ptrim code for each group of two bands, band[2:1], group 0
  // in bits 3:0, so bands eight apart share a code. At N = 20 the slow corner locks three or
  // more bands above tt and ff (25 against 22 and 21), in a group of its own, and takes code 11.
  // At N = 18 tt locks at band 14 and ss at 15, one group, which takes code 9 (tt 15.9 MHz, ss
  // 8.1 MHz with 0.67 dB of peaking), and ff at band 13 keeps code 8; code 8 left ss with 1.61 dB
  // and code 11 put tt at 25.3 MHz. At N = 16 tt, ss and ff all lock at band 6, so one code serves all three:
  // code 8 leaves ss at 7.5 MHz and puts ff at 20.4 MHz, while code 7 leaves ss at 5.7 MHz
  // with 1.6 dB of peaking (model, model bench fits; note Loop gains and trim table).
  localparam logic [15:0] TRIM16_RESET = 16'h8888;
  localparam logic [15:0] TRIM18_RESET = 16'h988B;
  localparam logic [15:0] TRIM20_RESET = 16'h88BB;

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_CONTROL  = 4'd0;
  localparam logic [3:0] ADDR_RATIO    = 4'd1;
  localparam logic [3:0] ADDR_GAIN_I   = 4'd2;
  localparam logic [3:0] ADDR_GAIN_F   = 4'd3;
  localparam logic [3:0] ADDR_TRIM16   = 4'd4;
  localparam logic [3:0] ADDR_TRIM18   = 4'd5;
  localparam logic [3:0] ADDR_TRIM20   = 4'd6;
  localparam logic [3:0] ADDR_BANDSET  = 4'd7;
  localparam logic [3:0] ADDR_CODESET  = 4'd8;
  localparam logic [3:0] ADDR_STATUS   = 4'd9;
  localparam logic [3:0] ADDR_READBACK = 4'd10;
  localparam logic [3:0] ADDR_COUNT    = 4'd11;
  localparam logic [3:0] ADDR_EVENTS   = 4'd12;

  // ERROR CODES
  localparam logic [2:0] ERROR_NONE       = 3'd0;
  localparam logic [2:0] ERROR_ABOVE_TOP  = 3'd1;
  localparam logic [2:0] ERROR_BELOW      = 3'd2;
  localparam logic [2:0] ERROR_TOP_CLAMP  = 3'd3;
  localparam logic [2:0] ERROR_BOTTOM     = 3'd4;
  localparam logic [2:0] ERROR_RATIO      = 3'd5;
  localparam logic [2:0] ERROR_HOPS       = 3'd6;
  localparam logic [2:0] ERROR_TIMEOUT    = 3'd7;

  // SEQUENCER STATES
  typedef enum logic [3:0] {
    STATE_IDLE   = 4'd0,
    STATE_START  = 4'd1,
    STATE_SEARCH = 4'd2,
    STATE_HOP    = 4'd3,
    STATE_FREQ   = 4'd4,
    STATE_SETTLE = 4'd5,
    STATE_PHASE  = 4'd6,
    STATE_LOCK   = 4'd7,
    STATE_FAIL   = 4'd8
  } state_t;

  // TIMING IN REFERENCE CYCLES
  // The tail gate settles in about 15 ns with fast high. The start allows for a gate that
  // begins discharged, and each band change for a step of one band.
  localparam int START_CYCLES   = 24;
  localparam int BAND_CYCLES    = 16;   // tail settling after each band change
  localparam int CLEAR_CYCLES   = 2;
  localparam int GATE_CYCLES    = 64;
  localparam int RIPPLE_CYCLES  = 4;    // gate closed to count read
  localparam int QUIET_CYCLES   = 32;   // no flag read before the window widens
  localparam int RELEASE_CYCLES = 64;   // fast released to phase acquisition
  localparam int LOCK_CYCLES    = 256;  // no flag read before lock
  localparam int WINDOW_CYCLES  = 64;   // comparator balance window
  localparam int BALANCE_LOW    = 16;   // cmp ones in a window, inclusive
  localparam int BALANCE_HIGH   = 48;
  localparam int CLAMP_SCORE    = 16;   // filtered clamp, +2 a clamped cycle, -1 otherwise
  localparam int MAX_HOPS       = 4;    // hops without lock before the error

  // ACQUISITION TIME-OUT
  // The model bench took up to 13.4 us (about 3340 cycles) to lock from 100 MHz fast with the
  // band forced at ss, with the junction capacitance and KF of 4. The count runs from the end
  // of the search or the loss of lock, over hops too, and 4000 cycles (16 us) leaves a fifth
  // over the slowest lock.
  localparam int ACQUIRE_CYCLES = 4000;

  // PRESET OF THE INTEGRATOR
  // The varactor's curvature puts the middle of the DAC's frequency range near codes 326,
  // 308 and 346 at tt, ss and ff, not at 256 (model bench fits). Acquisition starts from
  // code 324, which lies between them.
  localparam logic [15:0] WORD_MID = 16'd41472;  // 324.0

  // CODES OF THE SEARCH
  // Each count is taken with the DAC at the top of its span for the first and last quarter of
  // the gate and at the bottom for the middle half, so it reads the band at the middle of the
  // span in frequency, wherever the corner puts that.
  localparam logic [8:0] CODE_BOTTOM = 9'd32;
  localparam logic [8:0] CODE_TOP    = 9'd479;

endpackage
