# edge_counter: the bench clock and the ring's self-test line, asynchronous to each other

# The bench clock at the top of its 10 to 50 MHz range, and the ring 20% above its highest rate
# (302.7 MHz at ff, 1.32 V, -20 C, code 127, 0 fF, extracted pixel, make counter-clock)
set clk_period 20.0
set ring_period 2.74

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring -period $ring_period [get_ports tap]

# prescaler
create_generated_clock -name ring_half -source [get_ports tap] -divide_by 2 \
    [get_pins {half$_DFF_PN0_/Q}]
create_generated_clock -name ring_quarter -source [get_pins {half$_DFF_PN0_/Q}] -divide_by 2 \
    [get_pins {quarter$_DFF_PN0_/Q}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports of the clk side
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports start]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {count[*] done stopped}]

# rst_n is asserted at any time and released through a synchroniser in each domain; the counting
# side's synchroniser is cleared from the ring's own
set_false_path -from [get_ports rst_n]
set_false_path -to [get_pins {quarter_reset.*/RESET_B}]

# first flops of the gate and acknowledge synchronisers
set_false_path -to [get_pins {gate_synchroniser.first$_DFF_PN0_/D}]
set_false_path -to [get_pins {ack_synchroniser.first$_DFF_PN0_/D}]

# The clear of the counting side is released one clk period before the gate opens, while every
# flop that it clears has its cleared value at D, so recovery and removal against the ring don't apply.
set_false_path -from [get_pins {clear$_DFFE_PN0P_/CLK}] -to [get_clocks ring_quarter]

# The held count is stable for at least a clk period before the clk side loads it.
set_max_delay $clk_period -from [get_clocks ring_quarter] -to [get_clocks clk]
set_false_path -hold -from [get_clocks ring_quarter] -to [get_clocks clk]
