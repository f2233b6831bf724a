# dco_ctrl at 450 MHz

current_design dco_ctrl

# the flow reads the period for synthesis from this line
set clk_period 2.222
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# loop filter side and DAC side (a unit's switch gates and its wire)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# The register clock pin whose arrival lies nearest the mean over all registers.
proc mean_arrival_pin {} {
  set pins [all_registers -clock_pins]
  set total 0.0
  foreach pin $pins {
    set total [expr {$total + [get_property $pin arrival_max_rise]}]
  }
  set mean [expr {$total / [llength $pins]}]
  set nearest ""
  set distance 1e30
  foreach pin $pins {
    set offset [expr {abs([get_property $pin arrival_max_rise] - $mean)}]
    if {$offset < $distance} {
      set distance $offset
      set nearest $pin
    }
  }
  return $nearest
}

# Once the tree is built, the port delays count from the mean clock arrival at the registers
# rather than from the clock pin, so the tree's insertion delay (about 0.5 ns slow and 0.2 ns
# fast) stays out of the port budgets. The flow's POST_CTS_TCL and the slack bench set
# clock_tree_built and read this file again.
set port_clock [list -clock clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  lappend port_clock -reference_pin [mean_arrival_pin]
}

# word and rst_n come from logic on the same clock
set inputs [all_inputs -no_clocks]
set_input_delay {*}$port_clock -max 0.6 $inputs
set_input_delay {*}$port_clock -min 0.0 $inputs

# dwa is a static mode pin from outside the clock domain, taken only by its synchronizer
set_false_path -from [get_ports dwa]

# Skew of T. Every T bit must change between 0.05 and 0.8 ns after the mean clock edge at the
# registers, at both corners. That window holds the clock skew and the spread of clock to output
# over all 64 bits, at the slow corner's latest and the fast corner's earliest.
set t_earliest 0.05
set t_latest 0.8
set_output_delay {*}$port_clock -max [expr {$clk_period - $t_latest}] [get_ports {t[*]}]
set_output_delay {*}$port_clock -min [expr {-$t_earliest}] [get_ports {t[*]}]
