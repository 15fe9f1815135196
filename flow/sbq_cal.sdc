# ==========================================================================
# sbq_cal.sdc                    calibration logic, 20 kHz CLK
# ==========================================================================

current_design sbq_cal

set clk_period 50000.0

# ---- clock -----------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- environment -------------------------------------------------------------

set data_inputs [get_ports {rst_n en mode[*] dec}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---- derates -----------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- ports -------------------------------------------------------------------

# The inputs come from on-chip registers on CLK's falling edge, the edge
# this block runs on, and the outputs go to such registers or to buffers
# of the analog. Once the tree is built the budgets count from the clock's
# arrival at one of this block's registers, as the driving logic sits on a
# tree of its own. The registers' clock pins see CLK inverted, and OpenSTA
# takes the edge at the reference pin: that pin's rise is CLK's fall.
set edge [list -clock_fall]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set edge [list -reference_pin [lindex [all_registers -clock_pins] 0]]
}

set_input_delay  -clock clk {*}$edge -max  2.0 $data_inputs
set_input_delay  -clock clk {*}$edge -min  0.2 $data_inputs
set_output_delay -clock clk {*}$edge -max  2.0 [all_outputs]
set_output_delay -clock clk {*}$edge -min -0.1 [all_outputs]
