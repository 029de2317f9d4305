# vqc_ctrl: REF domain, CNT counter, and the crossings between them

set ref_period 9.756
set cnt_period 3.030
set port_share 0.3

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_cnt -period $cnt_period [get_ports clk_cnt]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets on REF
source /opt/signoff/sdc.tcl
set ref_outside [at_mean_arrival clk_ref]
set ref_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay {*}$ref_outside -max [expr {$port_share * $ref_period}] $ref_inputs
set_input_delay {*}$ref_outside -min 0.0 $ref_inputs
set_output_delay {*}$ref_outside -max [expr {$port_share * $ref_period}] [all_outputs]
set_output_delay {*}$ref_outside -min 0.0 [all_outputs]

# crossings
# Each synchroniser's first stage and the count bus get one period of the
# capturing clock, clock latency left out, and no hold check: the sampled
# value is allowed to change at any time, but its delay stays bounded.
set window_sync [get_pins {gate_sync[0]$*/D}]
set done_sync [get_pins {done_sync[0]$*/D}]
set ldet_sync [get_pins {ldet_sync[0]$*/D}]
set cnt_reset [get_pins {cnt_reset_sync[*]$*/RESET_B}]
set count_bus [get_cells {cnt_count[*]$*}]
set window_flop [get_cells {window$*}]
set done_flop [get_cells {cnt_done$*}]

# Synthesis names the registers, so a renamed one must stop the run rather
# than leave its crossing timed as synchronous.
foreach {name size} {window_sync 1 done_sync 1 ldet_sync 1 cnt_reset 2 count_bus 12 window_flop 1 done_flop 1} {
  if {[llength [set $name]] != $size} {
    error "vqc_ctrl.sdc: $name matches [llength [set $name]] objects, not $size"
  }
}

# window, REF to CNT
set_max_delay $cnt_period -ignore_clock_latency -from $window_flop -to $window_sync
set_false_path -hold -from $window_flop -to $window_sync

# done toggle, CNT to REF
set_max_delay $ref_period -ignore_clock_latency -from $done_flop -to $done_sync
set_false_path -hold -from $done_flop -to $done_sync

# The count is held from the window's close until it is read six REF cycles later.
set_max_delay $ref_period -ignore_clock_latency -from $count_bus -to [get_clocks clk_ref]
set_false_path -hold -from $count_bus -to [get_clocks clk_ref]

# LDET is asynchronous to both clocks. Its input delay only gives the port a
# clock for check_setup, since the max delay replaces the clock relation.
set_input_delay -clock clk_ref 0.0 [get_ports ldet]
set_max_delay $ref_period -ignore_clock_latency -from [get_ports ldet] -to $ldet_sync
set_false_path -hold -from [get_ports ldet] -to $ldet_sync

# The reset asserts at any time and is released in CNT by its own synchroniser.
# The port's REF budget counts in this path, so one CNT period is added to it.
set_max_delay [expr {$port_share * $ref_period + $cnt_period}] -ignore_clock_latency -from [get_ports rst_n] -to $cnt_reset
set_false_path -hold -from [get_ports rst_n] -to $cnt_reset
