#------------------------------------------------------------------------------
# constraint.sdc : timing constraints of rd_control
#------------------------------------------------------------------------------
current_design rd_control

# ns
set heat_period  12500.0
set tap_period   125.0
set output_delay 5.0

#------------------------------------------------------------------------------
# clocks
#------------------------------------------------------------------------------
# CLK_HEAT and REF45 come from one 80 kHz source, REF45 135 degrees behind.
create_clock -name clk_heat -period $heat_period [get_ports clk_heat]
create_clock -name ref45 -period $heat_period \
    -waveform [list [expr {$heat_period * 135 / 360}] [expr {$heat_period * 315 / 360}]] \
    [get_ports ref45]

# Every tap runs at up to 7.93 MHz, a ring at 145 % of a centre current 15 %
# high at ff, 1.62 V and 125 C, and its counters take both edges.
set tap_clocks {}
foreach ring {a b} {
  for {set k 0} {$k < 3} {incr k} {
    create_clock -name osc_${ring}${k} -period $tap_period [get_ports "osc_${ring}\[$k\]"]
    lappend tap_clocks osc_${ring}${k}
  }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

#------------------------------------------------------------------------------
# crossings
#------------------------------------------------------------------------------
# The taps are asynchronous to each other and to the 80 kHz clocks. OpenSTA
# drops a max delay between clocks of asynchronous groups and has no
# -datapath_only, so the 80 kHz pair is kept out of the groups, the reset
# paths into the counters are cut, and the Gray buses are held to one tap
# period with clock latency ignored.
set_clock_groups -asynchronous \
    -group osc_a0 -group osc_a1 -group osc_a2 -group osc_b0 -group osc_b1 -group osc_b2
set_false_path -from [get_clocks {clk_heat ref45}] -to [get_clocks $tap_clocks]

# Only Gray buses cross from a tap to the REF45 capture. Each must settle
# within one tap period, so a capture sees at most the one bit that is
# switching.
set_max_delay $tap_period -ignore_clock_latency -from [get_clocks $tap_clocks] -to [get_clocks ref45]
set_false_path -hold -from [get_clocks $tap_clocks] -to [get_clocks ref45]

# RST_N and HOLD are asynchronous and each passes a two-flop synchroniser.
set_false_path -from [get_ports {rst_n hold}]

#------------------------------------------------------------------------------
# ports
#------------------------------------------------------------------------------
# The outputs drive the demodulator, so each must follow its clock edge
# within 5 ns.
set_max_delay $output_delay -to [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

#------------------------------------------------------------------------------
# derate
#------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
