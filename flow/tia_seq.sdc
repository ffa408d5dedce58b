current_design tia_seq

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# pins
# Every input, the clock included, arrives through 1 kOhm with 2 ns edges from rail to rail.
# That is 1.2 ns between 20 and 80%, where the Liberty measures slew.
set inputs [get_ports {rst_n phi_rst phi_smp}]
set outputs [get_ports {rst mid smp cds}]
set_input_transition 1.2 [get_ports {clk rst_n phi_rst phi_smp}]
set_load 0.005 $outputs

# asynchronous inputs
# phi_rst and phi_smp enter two-flop synchronisers and rst_n is an asynchronous reset, so
# their paths keep only a bound on the delay and no hold or removal check.
set_input_delay 0 -clock clk $inputs
set_max_delay 100 -from $inputs -ignore_clock_latency
set_false_path -hold -from $inputs

# line drivers
# The outputs drive buf_4 line drivers to the analog switches. They must settle within half
# a period, and the switches set no hold time.
set_output_delay -max 500 -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
