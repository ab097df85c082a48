# Reset synchroniser and the first instant of reset

The first `pllctl` took its internal reset from the second flop of a reset synchroniser alone, and the PFD hold and the DAC code took that internal reset. In the sequencer testbench rst_n is low from time zero, so the synchroniser's asynchronous reset never saw a falling edge and its flops stayed unknown until the first clock edge. hold, clear and the code were then unknown for the first half cycle, where the integral path alone had them high and at the preset.

The internal reset is now the synchroniser's output and rst_n together. It falls with rst_n whatever state the flops hold, and it still rises on the second rising edge after release. The testbench checks hold, clear and code 256 half a nanosecond after time zero.
