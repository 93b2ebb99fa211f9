current_design hound_ctrl

create_clock -name clk -period 5000 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en is asynchronous to clk. Its fall clears every flip-flop at once, and its rise reaches
# the counter only through the two-stage synchroniser, so no path from it is timed.
set_false_path -from [get_ports en]

# The outputs drive analog switches that take no timing, so they get a load and no output delay.
set_load 0.02 [all_outputs]
