# CLOCKS
# The fastest single-wavefront clk200 is at the fast corner and -40 C. There the ring bench gives
# f_c63_mhz = 421.24 at coarse 63 and fine 128, the code at which every coarse search runs. The
# word leaves mid only once the coarse search has put the data rate within the fine range, so above
# mid the ring runs near 200 MHz. The proportional path adds at most 820 ppm (the model at fast), so
# 421.59 MHz or 2.3720 ns. A host override of coarse 63 with the fine code above 128 at fast and -40 C runs faster
# than this (452 MHz at fine 255) and is not timed. The period is rounded down.
set clk_period 2.37

create_clock -name clk200 -period $clk_period [get_ports clk200]

# clk100 is the capture's divide-by-two flop, the root of its own tree. Every flop but the capture's
# runs on it. Synthesis names the flop after the port it drives, so it is found as the driver of the
# clk100 net, which holds only before the tree is built. The flow writes the pin's name into the SDC
# of every later stage.
set divider [get_pins -of_objects [get_nets clk100] -filter "direction == output"]
if {[llength $divider] != 1} {
  error "rx_logic.sdc: expected one clk100 divider pin, found [llength $divider]"
}
create_generated_clock -name clk100 -source [get_ports clk200] -divide_by 2 $divider

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DECISIONS
# d200 comes from the retimer's phase 26, half a ring period after clk200's phase 10, and the
# retimer's clock-to-output is 85 to 384 ps over the corners.
set_input_delay -clock clk200 -max [expr {$clk_period / 2 + 0.384}] [get_ports {d200[*]}]
set_input_delay -clock clk200 -min [expr {$clk_period / 2 + 0.085}] [get_ports {d200[*]}]

# CAPTURE TO CORE
# Every clk200 to clk100 path starts at the capture's pair, which loads only on the clk200 edge that
# lowers clk100. Setup is one clk200 period, to the next rise of clk100. Hold is checked against the
# pair's next load, a clk200 period after the edge that the timer assumes.
set_multicycle_path -hold 1 -start -from [get_clocks clk200] -to [get_clocks clk100]

# CORE TO MODULATOR
# The frequency word is the only clk100 to clk200 path. The modulator loads it only on the clk200 edge
# that raises clk100 again, two clk200 periods after its launch, and its hold is checked on the launch
# edge itself.
set_multicycle_path -setup 2 -end -from [get_clocks clk100] -to [get_clocks clk200]
set_multicycle_path -hold 1 -end -from [get_clocks clk100] -to [get_clocks clk200]

# ASYNCHRONOUS INPUTS
# idle and mode_flag enter through two-flop synchronisers and rst_n only clears the reset
# synchronisers, so none has a hold check. One clk200 period bounds the wire to the first flop.
set async_inputs [get_ports {idle mode_flag rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# HOST
# The host launches the register bus on the falling edge of the clk100 that it receives, and takes
# word, word_valid and reg_rdata on the next rising edge. Both are timed against clk100 at its pad,
# which leaves the divider ahead of the clk100 tree, and the host and the board get half a clk100
# period of each transfer.
set host_clock_pin [get_ports clk100]
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk100 -clock_fall -reference_pin $host_clock_pin -max $clk_period $host_inputs
set_input_delay -clock clk100 -clock_fall -reference_pin $host_clock_pin -min 0 $host_inputs

set host_outputs [get_ports {word[*] word_valid reg_rdata[*]}]
set_output_delay -clock clk100 -reference_pin $host_clock_pin -max $clk_period $host_outputs
set_output_delay -clock clk100 -reference_pin $host_clock_pin -min 0 $host_outputs

# ANALOG CONTROLS
# No clock captures the trim and ring codes or ring_req: the DACs settle over many ns and ring_req
# starts an RC one-shot. Each leaves a clk100 flop (fine the modulator's clk200 flop) and must reach
# its pad within a clk200 period of that flop's edge, so every code of a change arrives before the
# next, and no hold is asked.
set analog_outputs [get_ports {trim[*] coarse[*] fine[*] ring_req}]
set_max_delay $clk_period -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs
