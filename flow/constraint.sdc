# freq_search: REFCLK at 32 MHz and the prescaled LO, two unrelated clocks.
current_design freq_search

# REFCLK from the radio, 32 MHz
create_clock -name refclk -period 31.25 [get_ports clk]
# LO / 8 from the prescaler: 189 MHz at code 63, ff, 1.98 V, -40 C
# (1511 MHz, lo_trim); timed at 200 MHz
create_clock -name lo_div -period 5.0 [get_ports lo_div]

# The count crosses from lo_div to refclk as a Gray word through two
# flip-flops a bit, and reset is released into each domain by its own
# synchroniser: no path between the clocks is timed.
set_clock_groups -asynchronous -group {refclk} -group {lo_div}

# rst_n is asynchronous: it clears every flip-flop at once and its release
# is synchronised in each domain
set_false_path -from [get_ports rst_n]

# code and done go to the DAC's code mux and to the pins, and hold still
# once done is high; a fifth of REFCLK's period is left outside
set_output_delay 6.25 -clock refclk [get_ports {code[*] done}]
set_load 0.02 [get_ports {code[*] done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk lo_div rst_n}]

# 5% on-chip variation: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
