# ------------------------------------------------------------------
# constraint.sdc  Timing of the control logic at 200 MS/s
# ------------------------------------------------------------------

current_design tdc_ctrl

set period_ns        5.0
set q_settled_ns     2.5
set q_earliest_ns    0.3
set column_ns        1.0

# B_enc is read from the benches' timing parameters, so that the valid
# time that the transfer bench adds and the bound held here are one number.
# The flow reads a copy of this file, so the project is found through
# DRIVANE_ROOT, which config.mk and run_flow.sh set.
set timing [open [file join $::env(DRIVANE_ROOT) benches drivane.inc]]
if {![regexp -line {^\.param\s+b_enc\s*=\s*([0-9.]+)n\s*$} [read $timing] -> encoder_bound_ns]} {
    error "constraint.sdc: no '.param b_enc = N n' in benches/drivane.inc"
}
close $timing

# Clock
create_clock -name clk -period $period_ns [get_ports clk]

# Derates
set_timing_derate -late  1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# Port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Column controller registers
set_input_delay  $column_ns -clock clk [get_ports {en rst_n}]
set_output_delay $column_ns -clock clk [get_ports {code_q[*] neg_q valid}]

# Arbiter decisions
# q settles before CLK falls and is held to the next rising edge. A bit
# can move again once the next START rises, 0.3 ns after that edge.
set_input_delay -max $q_settled_ns  -clock clk [get_ports {q[*]}]
set_input_delay -min $q_earliest_ns -clock clk [get_ports {q[*]}]

# Encoder bound B_enc
# A path delay from an input port starts at the port's input delay, so the
# bound is set at the latest settling of q plus B_enc.
set_max_delay [expr {$q_settled_ns + $encoder_bound_ns}] \
    -from [get_ports {q[*]}] -to [get_ports {code[*] neg}]
