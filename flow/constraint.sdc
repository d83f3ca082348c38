# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of the bethall sequencer
# ----------------------------------------------------------------------------

current_design bethall_sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period 500.0
set budget 25.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------------

# Kit buffers drive CLK, EN and DOUT and take every output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The comparator strobe rises with the falling clock edge, and DOUT settles
# within the 50 ns of the comparator_decision row. The SR latch holds DOUT
# through the next rising edge.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports dout]

# Outputs change on both clock edges (SAMPLE_B on the falling one, STROBE is
# the clock gated by COMPARE). Each must settle within 25 ns of the edge that
# moves it, so the DAC groups settle in the first tenth of the half clock
# ahead of the strobe. Delays against both edges give every path that budget.
set_output_delay -clock clk -max [expr {$period / 2 - $budget}] [all_outputs]
set_output_delay -clock clk -max [expr {$period / 2 - $budget}] -clock_fall -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay [all_outputs]

# EN is asynchronous. It clears every register at once and is released
# through en_meta and en_sync, and every other register holds its reset
# value until en_sync rises, so release timing needs no hold check. The
# bound keeps the clear within 20 ns of EN.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ----------------------------------------------------------------------------
# Strobe gate
# ----------------------------------------------------------------------------

# STROBE is COMPARE gated by the low clock phase, so COMPARE must change only
# after CLK has risen at the gate, or the strobe glitches high at the sampling
# edge. The check is written with CLK at the gate as the constrained pin,
# because a data check pairs the same edge only for setup. The output budget
# of STROBE already settles COMPARE long before CLK falls. The gate is found
# in the synthesised netlist as the only cell on CLK that is not a register.
set gates {}
foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {![string match "*__df*" [get_property $cell ref_name]]} {
        lappend gates $cell
        set gate_clock $pin
    }
}
if {[llength $gates] != 1} {
    error "constraint.sdc: expected one strobe gate on CLK, found [llength $gates]"
}
set gate_enable [get_pins -of_objects $gates -filter "direction == input"]
set gate_enable [lsearch -all -inline -not -exact $gate_enable $gate_clock]

set_data_check -from $gate_enable -rise_to $gate_clock -setup 0.0
