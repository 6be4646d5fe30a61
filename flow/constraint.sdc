current_design adc_ctrl

set period 100.0
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]
set_input_transition 0.5 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# host inputs
set host_delay [expr {0.2 * $period}]
set_input_delay -clock CLK -max $host_delay [get_ports {START RST_N}]
set_input_delay -clock CLK -min 0.0 [get_ports {START RST_N}]

# digits from the core's output latches
# The core's clock generator takes CLK at the macro pin, so these delays count from the pin and
# the controller's tree latency stays in the paths. A latch opens early in its pair's hold and stays
# valid until early in the next, so the digits of pair a (held in phase 1, read on the falling
# edge) launch from the rising edge and those of pair b from the falling edge. The least window
# of pair a around its read, from
#   signoff sim signoff/adc.toml capture --corner tt,slow_cold,fast_hot --schematic
# on revision d5dc9dc, is 43.072 ns before it (slow_cold) and 54.125 ns after it (fast_hot).
# Both pairs take that window rounded down to whole nanoseconds, as pair b's latch is the same
# circuit in the other phase.
set valid_before 43.0
set valid_after 54.0
set half [expr {$period / 2}]
set_input_delay -clock CLK -max [expr {$half - $valid_before}] [get_ports {HI_A LO_A}]
set_input_delay -clock CLK -min [expr {$valid_after - $half}] [get_ports {HI_A LO_A}]
set_input_delay -clock CLK -clock_fall -max [expr {$half - $valid_before}] [get_ports {HI_B LO_B}]
set_input_delay -clock CLK -clock_fall -min [expr {$valid_after - $half}] [get_ports {HI_B LO_B}]

# outputs
set_output_delay -clock CLK -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
