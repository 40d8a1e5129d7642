# ilogate_seq at 160 MHz (architecture section 2): the SDC of flow/seqflow.sh's ORFS run.
set period 6.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets (specification, "The check").
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from standard-cell-sized drivers; outputs drive one ilogate_levelup input (~5 fF, one lv
# inverter) or the channel's pins (hit, hit_win): 10 fF on each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# dec: the comparator decides within 3 ns (row decision_delay) of strobe's edge at the comparator,
# which lags the clk edge that raises strobe by up to 1.83 ns (C8, ss_hot): dec is stable 5 ns after
# that edge and is sampled at the next one; it changes no sooner than 0.5 ns after it.
set_input_delay -clock clk -max 5.0 [get_ports dec]
set_input_delay -clock clk -min 0.5 [get_ports dec]

# rst_n changes within 1 ns after a falling clk edge (rtl/ilogate_seq.sv: release meets the
# flip-flops' recovery and removal times).
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]

# Phase lines and hit, hit_win: settled 2 ns after the clk edge (the level-ups and the channel's
# pins take them from there).
set_output_delay -clock clk -max [expr {$period - 2.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
