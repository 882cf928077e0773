source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# A fifth of the period on each side is left to the logic outside, which runs on the same
# 16 MHz clock, and three fifths to the counter.
set io_delay [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $io_delay [get_ports {start rst_n fout}]
set_output_delay {*}$outside $io_delay [get_ports {code[*] done overflow}]

# fout is asynchronous to clk and is taken by the two-stage synchroniser (fout_meta, fout_sync),
# so its path into the first stage is not timed.
set_false_path -from [get_ports fout]
