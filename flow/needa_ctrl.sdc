# needa_ctrl timing constraints

# TEST comes from a tester pin. The tester procedure's shortest phase is TEST low for 50 ns;
# 20 ns (50 MHz, 10 ns a phase) covers it with margin.
set period 20.0
create_clock -name test -period $period [get_ports test]

# CLK is the radio's 16 MHz clock
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# ALC opens the arming latch while it is low; its edges come once a packet, so the period
# only names a clock for that latch
create_clock -name alc -period $clk_period [get_ports alc]

# TEST, CLK and ALC come from different sources
set_clock_groups -asynchronous -group test -group clk -group alc

# Tester and radio edge placement
set_clock_uncertainty 0.25 [get_clocks {test clk alc}]

# Input and output budgets, a fifth of the period each
set budget [expr {0.2 * $period}]
set clk_budget [expr {0.2 * $clk_period}]

# Inputs, each driven as by a _2 buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# PD is the toggle flop's asynchronous clear. The tester drives it on the same timing set as
# TEST, so its release is timed (recovery and removal) within the inputs' budget.
set inputs [get_ports {pd g1 g0 hold}]
set_input_delay -max $budget -clock test $inputs
set_input_delay -min 0.0 -clock test $inputs

# The comparator's decision: the strobe rises on CLK's falling edge and dec settles within
# 10 ns (15 ns here); the logic takes it on the next rising edge, half a clock after the strobe
set_input_delay -max [expr {0.5 * $clk_period + 15.0}] -clock clk [get_ports dec]
set_input_delay -min [expr {0.5 * $clk_period}] -clock clk [get_ports dec]

# ALC, PD and TEST reach the search's clears and the clock gate asynchronously to CLK: ALC is
# synchronised, and a clear released on a CLK edge leaves a flop at 0 (each D is then 0, but
# the synchroniser's first)
set_false_path -from [get_ports {alc pd test}] -to [get_clocks clk]

# Each output drives an analog enable line of about 0.5 pF
set_load 0.5 [all_outputs]
set_output_delay -max $budget -clock test [all_outputs]
set_output_delay -min 0.0 -clock test [all_outputs]
set_output_delay -max $clk_budget -clock clk -add_delay [all_outputs]
set_output_delay -min 0.0 -clock clk -add_delay [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
