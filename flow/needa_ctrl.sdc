# needa_ctrl timing constraints

# TEST comes from a tester pin. The tester procedure's shortest phase is TEST low for 50 ns;
# 20 ns (50 MHz, 10 ns a phase) covers it with margin.
set period 20.0
create_clock -name test -period $period [get_ports test]

# Tester edge placement
set_clock_uncertainty 0.25 [get_clocks test]

# Input and output budgets, a fifth of the period each
set budget [expr {0.2 * $period}]

# Inputs, each driven as by a _2 buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# PD is the flop's asynchronous clear. The tester drives it on the same timing set as TEST,
# so its release is timed (recovery and removal) within the inputs' budget.
set inputs [get_ports {pd g1 g0 hold}]
set_input_delay -max $budget -clock test $inputs
set_input_delay -min 0.0 -clock test $inputs

# Each output drives an analog enable line of about 0.5 pF
set_load 0.5 [all_outputs]
set_output_delay -max $budget -clock test [all_outputs]
set_output_delay -min 0.0 -clock test [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
