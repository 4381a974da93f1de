# ======================================================================
# constraint.sdc: sequencer timing at 32 MHz
# ======================================================================

current_design sequencer

set period 31.25

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# Inputs come through the macro's buf_2 buffers, and fc and ready drive
# one buffer each.

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_output_delay [expr {0.2 * $period}] -max -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]

# en and rst_n are asynchronous to clk. Each clears the flops through
# their reset pins, and en also feeds the synchroniser and fc, so their
# paths keep a bound and no hold check. Towards the outputs the timer
# adds the output delay to the bound, so the bound is doubled there.
set async [get_ports {en rst_n}]
set_max_delay [expr {0.2 * $period}] -ignore_clock_latency \
    -from $async -to [all_registers]
set_max_delay [expr {0.4 * $period}] -ignore_clock_latency \
    -from $async -to [all_outputs]
set_false_path -hold -from $async

# ----------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
