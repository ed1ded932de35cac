# SAR logic constraints

current_design sar_logic

# Clock
# clk arrives from a kit clock buffer, with an edge of about 0.15 ns at ss
set clk_period 16.667
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate both edges by 5% for on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Control outputs
# Each port drives a kit buffer in the top cell, which drives the gates of the
# DAC bottom-plate drivers, the sample switch or the comparator unit. A bottom
# plate must start moving within 2.3 ns of the rising edge at the clk pin at the
# slow corner, so the latest arrival at the port is 2.3 ns less the buffer's delay
# and 0.1 ns for the driver to start. The buffer's delay is the worse edge of its
# ss_n40C_1v60 table at a 0.3 ns input edge into its gates at 1.5 fF per um of
# width (L = 0.15 um) plus the top cell's route estimate. The buffer sits outside
# this block, so the late derate below never reaches it. Its delay is derated by
# the same 5% here and rounded up to 10 ps (dac7 0.61 ns becomes 0.65 ns).
#   port     buffer  gate width um          load fF   buffer ns  derated ns  budget ns
#   dac7     buf_8   73.15 + 11.45          127 + 20  0.61       0.65        1.55
#   dac6     buf_8   54.15 + 8.45            94 + 20  0.53       0.56        1.64
#   dac5     buf_8   31.5 + 4.9              55 + 20  0.46       0.49        1.71
#   dac4     buf_4   16.9 + 2.65             29 + 20  0.51       0.54        1.66
#   dac3     buf_2   8.75 + 1.35             15 + 20  0.52       0.55        1.65
#   dac2     buf_2   4.5 + 0.7                8 + 20  0.47       0.50        1.70
#   dac1     buf_2   2.3 + 0.42               4 + 20  0.45       0.48        1.72
#   dac0     buf_2   1.2 + 0.42               2 + 20  0.45       0.48        1.72
#   track    buf_4   4 + 2 + 24 + 1 + 1      48 + 15  0.54       0.57        1.63
#   comp_en  buf_2   1 + 1                    3 + 10  0.42       0.45        1.75
#   ref_rst  buf_2   4                        6 + 10  0.43       0.46        1.74
#   ref_set  buf_2   6 x (1 + 0.84)          17 + 10  0.46       0.49        1.71
# The port load is the buffer's input pin (buf_8 6.9 fF, buf_4 2.4 fF, buf_2
# 1.7 fF, the larger of the two ss tables) plus 3 fF of route.
set control_budgets {
    dac[7]  1.55 0.010
    dac[6]  1.64 0.010
    dac[5]  1.71 0.010
    dac[4]  1.66 0.0054
    dac[3]  1.65 0.0047
    dac[2]  1.70 0.0047
    dac[1]  1.72 0.0047
    dac[0]  1.72 0.0047
    track   1.63 0.0054
    comp_en 1.75 0.0047
    ref_rst 1.74 0.0047
    ref_set 1.71 0.0047
}

# Hold the port edge that the budgets assume for the buffer's input
set control_edge 0.3
set_max_transition $control_edge [get_ports {track dac[*] comp_en ref_rst ref_set}]

foreach {port budget load} $control_budgets {
    set_output_delay -clock clk -max [expr {$clk_period - $budget}] [get_ports $port]
    # The analog side has no hold requirement, a change just after the edge is welcome
    set_output_delay -clock clk -min 0.0 [get_ports $port]
    set_load $load [get_ports $port]
}

# Comparator decision
# The comparator evaluates from the falling edge at the clk pin and decides within
# the specification's 2.5 ns, and the top cell's buf_1 adds about 0.3 ns at the
# slow corner. The earliest change is a fast decision, about 0.4 ns.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports comp]
set_input_delay -clock clk -clock_fall -max 2.8 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.4 [get_ports comp]

# Start and reset
# Both come from registers on clk elsewhere in the column, through a kit buf_2 and
# a long route. rst_n keeps its delays, so its recovery and removal are timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start rst_n}]
set_input_delay -clock clk -max 3.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {start rst_n}]

# Result outputs
# The column readout samples dout and valid half a period after the edge, through
# about 10 fF of wiring
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports {dout[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] valid}]
set_load 0.010 [get_ports {dout[*] valid}]
