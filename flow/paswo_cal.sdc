# ==============================================================================
# paswo_cal.sdc : timing constraints of the search logic
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# div4 is RF/4. It is timed at the prescaler's rated top of 3.0 GHz, above
# the band's own top (2.72 GHz at code 0 of the fast corner), so the logic
# never limits the divider chain.
set clk_period       25.0
set div4_period      1.333
set div4_uncertainty 0.080

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name div4 -period $div4_period [get_ports div4]

# RF/8 toggle register, clock of the gate synchroniser and the edge counter
create_generated_clock -name div8 -source [get_ports div4] -divide_by 2 \
    [get_pins {div8$_DFF_PN0_/Q}]

# The 80 ps cover the edge jitter of the converter that drives DIV4, with
# margin. Only rising div4 edges clock the logic, so the duty-cycle error of
# DIV4 moves no timed edge and needs no share of its own.
set_clock_uncertainty -setup $div4_uncertainty [get_clocks {div4 div8}]
set_clock_uncertainty -hold  $div4_uncertainty [get_clocks {div4 div8}]

# The gate enters div8 through two flip-flops and the counter's restart marker
# returns through two.
# The edge count is static when clk reads it, two clk cycles after the window
# closes, and the reset release is harmless to the free-running divider. The
# two clock domains are therefore timed as asynchronous.
set_clock_groups -asynchronous -group {clk} -group {div4 div8}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set io_fraction 0.2
set io_delay    [expr {$io_fraction * $clk_period}]
set inputs      [get_ports {rst_n start osc_on target[*] win_sel[*]}]
set outputs     [get_ports {code[*] osc_en div_en busy done count[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Once the tree is built, port delays count from the mean clk arrival at the
# registers rather than from the clk pin, so that neither end of the tree
# gets the insertion delay as free slack.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_delay $inputs
set_input_delay  {*}$outside -min 0.0       $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0.0       $outputs
