# ------------------------------------------------------------------------------
# constraint.sdc  clocks and budgets of bounce_logic
# ------------------------------------------------------------------------------
current_design bounce_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# SW clocks the rises counter. At 10 uA into 1 pF each 1 V traversal takes
# 100 ns, so SW rises every 200 ns at the fastest bounce rate.
create_clock -name SW -period 200.0 -waveform {0 100} [get_ports SW]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.10 [all_clocks]

# ------------------------------------------------------------------------------
# Crossings between CLK and SW
# ------------------------------------------------------------------------------
# COUNT and MAX sample rises three ticks (24 CLK) after INTEG falls, when the
# latch holds SW, so the crossing is bounded to one CLK period with no hold
# check. SW and the overflow flag enter two-register synchronisers on the
# tick under the same bound.
set_max_delay $clk_period -from [get_clocks SW] -to [get_clocks CLK] -ignore_clock_latency
set_false_path -hold -from [get_clocks SW] -to [get_clocks CLK]

# RST clears rises while the latch is forced, so SW does not move then.
set_max_delay $clk_period -from [get_clocks CLK] -to [get_clocks SW] -ignore_clock_latency
set_false_path -hold -from [get_clocks CLK] -to [get_clocks SW]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set io_delay [expr {$clk_period * 0.2}]
set inputs   [get_ports {START RST_N}]
set outputs  [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_input_delay  $io_delay -clock CLK $inputs
set_output_delay $io_delay -clock CLK $outputs
set_load 0.01 $outputs

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
