# ----------------------------------------------------------------------------
# flow/constraint.sdc: nosh_logic clocks, I/O timing and 5 % derate
# ----------------------------------------------------------------------------
current_design nosh_logic

# osc: the largest oscillator frequency is 37.4 kHz (fast, 70 C, 1.08 V; design notes N11); 10 us gives 2.7x.
set osc_period 10000.0
create_clock -name osc -period $osc_period [get_ports osc]
# wclk: one rising edge a window, asynchronous to osc (toggle synchroniser in nosh_counter).
create_clock -name wclk -period $osc_period [get_ports wclk]
set_clock_groups -asynchronous -group osc -group wclk

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# rst_n asserts asynchronously and is released through two-flop synchronisers in each domain.
set_false_path -from [get_ports rst_n]

# nsel, ashift, thr are static pins, set before rst_n is released: timed anyway, arriving at 20 % of
# the period, so that a path from them that a change made slow would show.
set io_delay [expr {0.2 * $osc_period}]
set_input_delay $io_delay -clock osc [get_ports {nsel ashift[*] thr[*]}]
set_output_delay $io_delay -clock osc [get_ports {cnt[*] acc[*] flag}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {nsel ashift[*] thr[*] rst_n wclk osc}]

# 5 % on-chip variation on every cell and wire.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
