# Times are in ps and loads in fF, the units of the kit's Liberty.
current_design pllctl

# CLOCK
# The 250 MHz reference, with its edges and jitter as seen at the logic's clock pin.
set period 4000
create_clock -name refclk -period $period [get_ports clk]
set_clock_uncertainty 20 [get_clocks refclk]

# ON-CHIP VARIATION
# Every cell and net delay is taken 5% slow on late paths and 5% fast on early paths, on data
# and clock alike. OpenSTA times on-chip variation by default, so a setup check takes the
# launch clock and data late and the capture clock early, and a hold check the reverse. Its
# reconvergence pessimism removal gives the shared part of the clock tree back.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 10 [all_outputs]

# REGISTER BUS AND RESET
# A fifth of the period either way is left to the block outside.
set outside [expr {0.2 * $period}]
set bus [get_ports {addr[*] wdata[*] we rst_n}]
set_input_delay -clock refclk -max $outside $bus
set_input_delay -clock refclk -min 0 $bus
set_output_delay -clock refclk -max $outside [all_outputs]
set_output_delay -clock refclk -min 0 [all_outputs]

# COMPARATOR
# cmp changes once a cycle, when the strobe falls with the reference and the comparator's
# latch passes its decision on. The pump bench's cmp_change_min_ns and cmp_change_max_ns gave
# 2.06 to 2.11 ns after the rising reference edge at every corner and ratio (one-bench runs at
# commit d01b155, schematic).
set_input_delay -clock refclk -max 2110 [get_ports cmp]
set_input_delay -clock refclk -min 2060 [get_ports cmp]

# ASYNCHRONOUS INPUTS
# Each exception names exactly the first flops of its synchroniser. A pattern that matched
# nothing would leave a false path from the port to everywhere, so it stops the flow instead.
proc synchroniser {pattern count} {
  set flops [get_cells $pattern -filter "ref_name =~ DFF*"]
  if {[llength $flops] != $count} {
    error "$pattern matches [llength $flops] flops, not $count"
  }
  return $flops
}

# The sticky PFD flags are set at any time in the cycle. Any other path from them stays timed.
set_input_delay -clock refclk 0 [get_ports {upflag dnflag}]
set_false_path -from [get_ports upflag] -to [synchroniser integrator.up_meta* 1]
set_false_path -from [get_ports dnflag] -to [synchroniser integrator.dn_meta* 1]

# rst_n clears both flops of the reset synchroniser directly. Its paths through the reset gate
# stay timed like the register bus.
set_false_path -from [get_ports rst_n] -to [synchroniser reset_sync* 2]

# BAND COUNT
# The ripple counter holds still from two cycles after the gate closes, and the search reads
# it on the fourth rising edge after the gate closes. Its paths therefore take four cycles,
# with the hold check kept at the launching edge.
set_input_delay -clock refclk -max [expr {2 * $period}] [get_ports {count[*]}]
set_input_delay -clock refclk -min 0 [get_ports {count[*]}]
set_multicycle_path -setup 4 -from [get_ports {count[*]}]
set_multicycle_path -hold 3 -from [get_ports {count[*]}]
