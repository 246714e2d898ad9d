# Areflip sequencer constraints, clk_seq at 10 MHz

create_clock -name clk_seq -period 100 [get_ports clk_seq]
set_clock_uncertainty 0.1 [get_clocks clk_seq]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# phasegen drives clk_seq from a buf_2, and every input gets the same drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The comparators' latches settle about 3 ns after the falling clk edge, which comes 49 ns after
# clk_seq, and hold their decision until the next strobe. We budget 55 ns, so hi and lo arrive
# 45 ns before the capturing edge, and let them change 2 ns after it at the earliest.
set_input_delay -clock clk_seq -max 55 [get_ports {hi lo}]
set_input_delay -clock clk_seq -min 2 [get_ports {hi lo}]

# rst_n is asynchronous and released through the two-register synchroniser. Its nominal input
# delay only keeps check_setup clean, so that any warning it gives fails the timing run.
set_input_delay -clock clk_seq 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The enables must settle within 2.5 ns of clk_seq, well inside the switch window, and must not
# move before clk_seq. Each drives a nand2_1 in phasegen, plus its wire.
set outputs [all_outputs]
set_output_delay -clock clk_seq -max 97.5 $outputs
set_output_delay -clock clk_seq -min 0 $outputs
set_load 0.01 $outputs
