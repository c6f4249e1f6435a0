# Temtrim logic: three clocks, asynchronous to one another
#   clk   2 MHz calibration clock
#   osc   the relaxation oscillator, constrained at 60 ns: its first window at fast_hot runs near
#         77 ns, and shorter at the fast and hot crossing at low supply
#   sclk  10 MHz serial clock
current_design temtrim_logic

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set osc_period 60
create_clock -name osc -period $osc_period [get_ports osc]
create_clock -name sclk -period 100 [get_ports sclk]
set_clock_groups -asynchronous -group {clk} -group {osc} -group {sclk}

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# serial data: 20 % of sclk on either side; sdo leaves on the falling edge
set_input_delay 20 -clock sclk [get_ports sdi]
set_output_delay 20 -clock sclk [get_ports {sdo word[*] code[*]}]

# calibration outputs into the analog blocks: 20 % of clk
set_output_delay 100 -clock clk [get_ports {trim[*] osc_en osc_run done cal_fail}]

# chop into the comparator
# chop rises at an osc edge and must settle while the ramp is discharged, so it is given the
# shortest discharge over the corners (1.78 ns) after the edge. Its clear from osc_run through the
# flip-flop's reset is not timed: it comes as the window ends, 3 clk cycles before the next one.
set_output_delay [expr {$osc_period - 1.78}] -clock osc [get_ports chop]

# rst_n asserts asynchronously and its release is synchronised in the clk domain, and cal_start
# passes two synchroniser flip-flops before its edge is taken. latch is a static user control of
# the code latch. None of them has a clock to time against.
set_false_path -from [get_ports {rst_n cal_start latch}]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {sdi rst_n cal_start latch}]
