# Hold flop with an asynchronous set

The first `pfdhold` set its flop asynchronously from `rst_n` (`always_ff @(negedge clk or negedge rst_n)`), while the integrator uses `rst_n` as a synchronous reset. Verilator -Wall stopped the lint with SYNCASYNCNET, a signal flopped both ways.

The flop is now a plain falling-edge flop that loads `!rst_n | (flag_clear & locked)`, and `hold` is that flop or `!rst_n`. The output still rises with `rst_n` and no clock, and reset spans at least one falling edge, so the flop is set before `rst_n` rises and holds `hold` high until the next falling edge. The lint is clean and Yosys maps the flop to a plain negative-edge flip-flop.
