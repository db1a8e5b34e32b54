# ----------------------------------------------------------------------------
# constraint.sdc   Timing constraints of level_ctrl
# ----------------------------------------------------------------------------

current_design level_ctrl

# ============================================================================
# Clock
# ============================================================================
# The period can be overridden for the shortened-period check.
set period 25.0
if { [info exists ::env(LEVEL_CTRL_PERIOD_NS)] } {
    set period $::env(LEVEL_CTRL_PERIOD_NS)
}
create_clock -name clk -period $period [get_ports clk]

# ============================================================================
# Ports
# ============================================================================
# The control block's latches launch tm and the detector's latch launches
# flip, each within a fifth of the period; the outputs feed kit buffers.
set inputs [delete_from_list [all_inputs] [get_ports {clk por_n}]]
set_input_delay  [expr 0.2 * $period] -clock clk $inputs
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [concat $inputs [get_ports por_n]]
set_load 0.01 [all_outputs]

# ============================================================================
# Reset
# ============================================================================
# por_n comes from the power-on reset cell, unrelated to clk. It clears the
# synchroniser and gates the outputs at once, and its release reaches the
# search only through the synchroniser, so no path from the port is timed.
# The synchroniser's output to the reset pins of the other flops is an
# ordinary path, timed as recovery and removal.
set_input_delay 0 -clock clk [get_ports por_n]
set_false_path -from [get_ports por_n]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
