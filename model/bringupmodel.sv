// Harness of the C bring-up code, which drives the loop model's register bus through DPI.
`timescale 1ps / 1fs

module bringupmodel;
  import modelparam::*;

  `include "loopharness.svh"

  // C SIDE
  import "DPI-C" function int bringup_begin(input int which, input int ratio, input int limit,
                                            input int address, input int value);
  import "DPI-C" function int bringup_next(input int last, output int address,
                                           output int value);

  localparam int REQUEST_DONE  = 0;
  localparam int REQUEST_WRITE = 1;
  localparam int REQUEST_READ  = 2;
  localparam int REQUEST_WAIT  = 3;

  // RUN
  string       job_name;
  int          job, n, limit, address, value, kind, last, result, waited;
  real         released;
  logic [15:0] word, status;

  initial begin
    if (!$value$plusargs("job=%s", job_name)) $fatal(1, "missing +job");
    job = job_name == "bringup" ? 0 : job_name == "read" ? 1 : job_name == "write" ? 2 : -1;
    if (job < 0) $fatal(1, "unknown +job=%s", job_name);
    n        = job == 0 ? int'(need("ratio")) : 20;
    limit    = job == 0 ? int'(need("limit")) : 0;
    address  = job != 0 ? int'(need("address")) : 0;
    value    = job == 2 ? int'(need("value")) : 0;
    trim_rel = optional("trim_rel", 0.0);

    reset_loop(released);
    if (bringup_begin(job, n, limit, address, value) != 0) $fatal(1, "cannot start the C code");

    // Bus accesses for the code until it returns
    last   = 0;
    waited = 0;
    forever begin
      kind = bringup_next(last, address, value);
      if (kind == REQUEST_DONE) break;
      if (kind != REQUEST_WAIT && (address < 0 || address > 15))
        $fatal(1, "the code asked for register %0d", address);
      case (kind)
        REQUEST_WRITE: write(4'(address), 16'(value));
        REQUEST_READ: begin
          read(4'(address), word);
          last = int'(word);
        end
        REQUEST_WAIT: begin
          if (value < 1 || value > 65535) $fatal(1, "the code asked to wait %0d cycles", value);
          repeat (value) @(posedge clk);
          waited += value;
        end
        default: $fatal(1, "unknown request %0d from the code", kind);
      endcase
      if (waited > 4 * limit + 1000) $fatal(1, "the code ran past %0d cycles", waited);
    end
    result = value;

    // What the logic shows, for comparison with what the code printed
    read(4'd9, status);
    $display("result = %0d", result);
    $display("locked = %0d", locked);
    $display("error_seen = %0d", status[15:13]);
    $display("band_seen = %0d", band);
    $display("ptrim_seen = %0d", ptrim);
    $display("waited_cycles = %0d", waited);
    $finish;
  end

endmodule
