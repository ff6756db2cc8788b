current_design sar

# clocks
create_clock -name clk -period 4000 [get_ports clk]

# the strobe is aperiodic. it only clocks the capture flop, whose d is tied high, so this
# period bounds no path
create_clock -name cal -period 4000 [get_ports cal]

# the load strobe clocks the pending flag and the code register. its period only places the
# setup check of code_in, one period after the edge that launches it
create_clock -name load -period 4000 [get_ports load]

# forwarded comparator clock, the reference of dec and of the code, so it has no output delay
# of its own. the enable path into the gate is left untimed: the first fall of a search comes
# from compare_enable rising while clk is low, one flop and one gate after clk, and every other
# change of compare_enable or busy comes while clk is high or the other one is low
create_generated_clock -name cmpclk -source [get_ports clk] -combinational [get_ports cmpclk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X -input_transition_rise 2 -input_transition_fall 2 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n cal gain load pd code_in[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]
set_load 0.02 [get_ports {trim[*] g32 cmpclk}]
set_load 0.01 [get_ports done]

# comparator decision
# launched by the fall of cmpclk, held in the sr latch and sampled at the next rise. max is
# the up shifter (50 ns), a 1 lsb decision (4 ns) and the down shifter (1 ns), min the fastest
# of the three. smaller inputs may use the rest of the low phase, which is the setup slack
set_input_delay -clock cmpclk -clock_fall -max 55 [get_ports dec]
set_input_delay -clock cmpclk -clock_fall -min 5 [get_ports dec]

# code and gain select
# up shifters (50 ns) and trim path settling (1.5 us) before the comparator's next fall
set_output_delay -clock cmpclk -clock_fall -max 1550 [get_ports {trim[*] g32}]
set_output_delay -clock cmpclk -clock_fall -min 0 [get_ports {trim[*] g32}]

# code input
# the host holds code_in from code_in_window before the rise of load to code_in_window after
# it. both checks are made at the register, setup against the next rise. the flow prints
# code_in_window less each slack as the setup and hold that the pins need
set code_in_window 10
set_input_delay -clock load -max [expr {4000 - $code_in_window}] [get_ports {code_in[*]}]
set_input_delay -clock load -min $code_in_window [get_ports {code_in[*]}]

# done
# read on clk by the chip's logic, which is given half a period
set_output_delay -clock clk -max 2000 [get_ports done]
set_output_delay -clock clk -min 0 [get_ports done]

# strobe crossings
# capture to its synchroniser, and busy to the capture clear, bounded by one period. a longer
# set path adds a cycle to the strobe-to-done count (12 at most), and the clear must release
# before the chip's logic, reading done on clk, can strobe again
set_max_delay -ignore_clock_latency -from [get_clocks cal] -to [get_clocks clk] 4000
set_false_path -hold -from [get_clocks cal] -to [get_clocks clk]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cal] 4000
set_false_path -hold -from [get_clocks clk] -to [get_clocks cal]

# load crossings
# the pending flag to its synchroniser and the clear back, as for the strobe. the code register
# to trim is bounded by the same period, because the code is taken at the second edge after
# the load, more than a period after it
set_max_delay -ignore_clock_latency -from [get_clocks load] -to [get_clocks clk] 4000
set_false_path -hold -from [get_clocks load] -to [get_clocks clk]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks load] 4000
set_false_path -hold -from [get_clocks clk] -to [get_clocks load]

# done falls straight from the capture flop at the strobe, and from the pending flag at a load,
# which no clock times
set_false_path -from [get_clocks cal] -to [get_ports done]
set_false_path -from [get_clocks load] -to [get_ports done]

# static and asynchronous inputs
# gain changes only while no trim runs
set_false_path -from [get_ports gain]

# rst_n may release at any phase: every register on clk then has its reset value at d, because
# busy, sync, capture and the load flags are clear, so none changes on the next edge. the
# registers on cal and load change only at a strobe or a load
set_false_path -from [get_ports rst_n]

# pd is held high for two periods at least and may change at any phase. it clears the strobe
# and load flags, which is safe at any time, and at an edge it steers the code or finished,
# never both, so a pd inside a register's window can leave a mix of the two next states but
# never sets done on a mixed code. the next edges clear the mix
set_false_path -from [get_ports pd]
