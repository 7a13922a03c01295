current_design sequencer

# zcd at 6.78 MHz, both edges active
set period 147.49
create_clock -name zcd -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports zcd]
set_clock_uncertainty 0.2 [get_clocks zcd]

set resets [get_ports {rst_n por_n}]
set inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni {rst_n por_n}} {
    lappend inputs $port
  }
}
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $resets
set_load 0.02 $outputs

# The comparator levels change at any time and the first stage resolves them, so the bound
# only keeps the sampling path short. Each input is timed against both edges.
set_input_delay -max 20 -clock zcd $inputs
set_input_delay -max 20 -clock zcd -clock_fall -add_delay $inputs
set_input_delay -min 0 -clock zcd $inputs
set_input_delay -min 0 -clock zcd -clock_fall -add_delay $inputs

# The level shifters (20 ns) and the switch drivers must settle before the next crossing.
set_output_delay -max 30 -clock zcd $outputs
set_output_delay -max 30 -clock zcd -clock_fall -add_delay $outputs
set_output_delay -min 0 -clock zcd $outputs
set_output_delay -min 0 -clock zcd -clock_fall -add_delay $outputs

# The resets are asynchronous to zcd. Their release must reach every register, and the test-mode
# decode every output, within one half period, and they get no hold check.
set_max_delay -ignore_clock_latency [expr {$period / 2}] -from $resets
set_false_path -hold -from $resets

set_timing_derate -early 0.95
set_timing_derate -late 1.05
