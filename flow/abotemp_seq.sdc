# abotemp_seq: 2 MHz sequencer inside the abotemp macro (read flat: ports and leaf pins only)
set clk_period 500.0
set settle_ns 10.0

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The gated clock is timed as a clock of its own from the AND gate's output, so its latency
# counts through the gate and never through the enable latch.
set gate_out [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
if {[llength $gate_out] != 1} {
  error "abotemp_seq.sdc: no single driver of net gclk"
}
create_generated_clock -name gclk -combinational -source [get_ports clk] $gate_out
set_clock_uncertainty -setup 0.2 [get_clocks gclk]
set_clock_uncertainty -hold 0.05 [get_clocks gclk]

# derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# CLKIN's output inverter (nfet 0.84 um) and DRV's ENS inverter are about the kit's inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk en_s}]

# outputs to DRV
# Every output drives one level shifter of DRV in the same macro (its input inverter and
# set nfet, about 8 fF) and the wire across the macro.
set_load 0.02 [all_outputs]

# Each output must settle within 10 ns of the clock edge at CLKIN's output that moves it.
# SEL opens on the rising edge and closes on the falling one, so every output is held to
# both edges: an output delay of half a period less 10 ns. The selector then opens at most
# 10 ns after LO and SWAP move. DRV's bench, with both switched together, puts about 15 ns
# between the opening and the first steering move, so 5 ns are left, the drv margin row's
# minimum. The shifters have no hold requirement.
set_output_delay -max [expr {$clk_period / 2 - $settle_ns}] -clock clk [all_outputs]
set_output_delay -max [expr {$clk_period / 2 - $settle_ns}] -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -add_delay [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]

# EN_S is asynchronous to the clock. It resets the registers and the gate's latch directly
# and its release reaches the counters through the two-flop synchroniser, so only its
# delay is bounded, to 20 ns against the 250 ns half period, and no hold is timed.
set_max_delay 20 -ignore_clock_latency -from [get_ports en_s] -to [all_registers]
set_false_path -hold -from [get_ports en_s]

# DRV's ENA forces the power-down set on every switch whatever SEQ drives, so EN_S to the
# outputs is not timed.
set_false_path -from [get_ports en_s] -to [all_outputs]
