# ---------------------------------------------------------------------------
# constraint.sdc    SAR logic constraints at 8 MHz
# ---------------------------------------------------------------------------

current_design sar_logic

set period              125.0
set dac_budget          3.0
set user_output_delay   25.0
set start_delay_max     10.0
set decision_delay_max  50.0
set decision_delay_min  20.0
set enable_bound        10.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Drivers and loads
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Each dac bit drives the gates of two switch-driver inverters in the
# ladder (7.8 um of width at 0.15 um, about 10 fF) through 10 fF of wire.
set_load 0.020  [get_ports {dac[*]}]
set_load 0.0045 [get_ports {code[*] done cmp_clk}]   ;# one inv_2 input

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

set_input_delay -clock clk -clock_fall -max $start_delay_max    [get_ports start]
set_input_delay -clock clk -clock_fall -min 0.0                 [get_ports start]

# The comparator evaluates while clk is low: its decision comes 20 to 50 ns
# after the falling edge and is sampled at the next rising edge.
set_input_delay -clock clk -clock_fall -max $decision_delay_max [get_ports cmp]
set_input_delay -clock clk -clock_fall -min $decision_delay_min [get_ports cmp]

# en clears the reset synchroniser asynchronously and is released through
# it, so its own arcs keep only a bound and no removal check; the
# synchroniser's paths stay timed.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay $enable_bound -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

set_output_delay -clock clk -max [expr {$period - $dac_budget}] [get_ports {dac[*]}]
set_output_delay -clock clk -min 0.0                            [get_ports {dac[*]}]

set_output_delay -clock clk -max $user_output_delay [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0                [get_ports {code[*] done}]

# cmp_clk is ~clk & evaluate. The enable is checked in port terms as a
# gating check: it moves after the rising edge and settles before the
# falling edge, while clk masks it.
set_output_delay -clock clk -clock_fall -max 0.0           [get_ports cmp_clk]
set_output_delay -clock clk -min 0.0 -add_delay            [get_ports cmp_clk]

# clk's own path to cmp_clk is bounded like the dac bits. It has no hold
# requirement at the comparator, so hold repair must not delay it.
set_max_delay $dac_budget -from [get_ports clk] -to [get_ports cmp_clk]
set_false_path -hold      -from [get_ports clk] -to [get_ports cmp_clk]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
