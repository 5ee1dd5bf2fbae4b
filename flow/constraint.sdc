# Duty-cycle generator: one 10 MHz master clock, used on both edges (the non-overlap gaps
# are half a master period). Units are the Liberty's: ns and pF.
current_design np_dutygen

set clk_period 100.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, early and late, on cell and net delays
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# The codes and the reset come from registers of the same clock; the phases drive the kit's
# switch drivers (an inverter and a buffer input, with wire)
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $non_clock_inputs
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
