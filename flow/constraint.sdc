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
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  [expr 0.2 * $period] -clock clk $inputs
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $inputs
set_load 0.01 [all_outputs]

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
