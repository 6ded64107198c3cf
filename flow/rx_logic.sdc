# CLOCKS
# The fastest single-wavefront clk200 is at the fast corner and -40 C. There the ring bench gives
# f_c63_mhz = 406.164 at coarse 63 and fine 128, and at coarse 32 f_fine255_mhz = 332.998 against
# f_c32_mhz = 321.238 at fine 128. Scaled by that ratio for fine 255, coarse 63 gives 421.03 MHz,
# and the proportional path holds at most 820 ppm more (the model at fast), so 421.38 MHz or
# 2.3732 ns. The ring compresses towards coarse 63, so the ratio from coarse 32 overstates the
# fine range there. The period is rounded down.
set clk_period 2.37

create_clock -name clk200 -period $clk_period [get_ports clk200]

# clk100 is the demux's phase register, forwarded to the host as a clock with word and
# word_valid. Nothing inside the block is clocked by it. A generated clock on the port stops the
# timing-driven placer while it buffers the port's net (RSZ-2006, then an abort), so clk100 is
# created once the tree is built, and the host's ports count from clk200 until then.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk100 -source [get_ports clk200] -divide_by 2 [get_ports clk100]
  set host_clock clk100
} else {
  set host_clock clk200
}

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

# ASYNCHRONOUS INPUTS
# idle and mode_flag enter through two-flop synchronisers and rst_n only clears the reset
# synchroniser, so none has a hold check. One period bounds the wire to the first flop.
set async_inputs [get_ports {idle mode_flag rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# HOST
# The host launches the register bus on the clk100 it receives and captures reg_rdata, word and
# word_valid on it. Half a clk200 period on each side is left for the host and the board.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock $host_clock -max [expr {$clk_period / 2}] $host_inputs
set_input_delay -clock $host_clock -min 0 $host_inputs

# The bus flops load only on the clk200 edge where clk100 rises, a full clk100 period after the launch,
# so setup is checked on that edge and hold on the launching one.
if {$host_clock eq "clk100"} {
  set_multicycle_path -setup 2 -end -from $host_inputs
  set_multicycle_path -hold 1 -end -from $host_inputs
}

set host_outputs [get_ports {word[*] word_valid reg_rdata[*]}]
set_output_delay -clock $host_clock -max [expr {$clk_period / 2}] $host_outputs
set_output_delay -clock $host_clock -min [expr {-$clk_period / 2}] $host_outputs

# word and reg_rdata load only on the clk200 edge where clk100 falls, so their next change is a clk200
# period after clk100 rises, not on the same edge. The hold check moves to that launch.
set_multicycle_path -hold 1 -start -from [get_clocks clk200] -to $host_outputs

# ANALOG CONTROLS
# No clock captures the trim and ring codes or ring_req: the DACs settle over many ns and ring_req
# starts an RC one-shot. Each leaves a flop and must reach its pad within a period of that flop's
# clock edge, so every code of a change arrives before the next, and no hold is asked.
set analog_outputs [get_ports {trim[*] coarse[*] fine[*] ring_req}]
set_max_delay $clk_period -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs
