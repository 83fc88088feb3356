# ==============================================================================
# paswo_cal.sdc : timing constraints of the search logic
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# div4 is RF/4. Its highest rate is 2.7213 GHz / 4 = 680.3 MHz, at code 0 of
# the fast corner in the sign-off run on commit 91f7f43.
set clk_period  25.0
set div4_period 1.469

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name div4 -period $div4_period [get_ports div4]

# RF/8 toggle register, clock of the gate synchroniser and the edge counter
create_generated_clock -name div8 -source [get_ports div4] -divide_by 2 \
    [get_pins {div8$_DFF_PN0_/Q}]

# The gate enters div8 through two flip-flops and its echo returns through two.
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
