# AMBIT sequencer constraints

# Every delay below counts from the edge at the clk pin, where the core's
# clock gate starts too, so the tree's latency is part of each port budget.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.15 [get_ports clk]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decisions from the detector, sampled on the falling edge
# They are valid 4.5 ns after the rising edge and hold until 5.3 ns after the
# falling edge, the shortest decision hold of the transistor benches. The
# detector's inverters drive them, so only their slew is given.
set decisions [get_ports {dp dn md}]
set_input_delay 4.5 -max -clock clk $decisions
set_input_delay 5.3 -min -clock clk -clock_fall -add_delay $decisions
set_input_transition 0.2 $decisions

# Enable and trim from the microcontroller
# en passes a synchroniser and t is registered only at a frame boundary, so
# neither races a decision. Half a clock, as from a register of the
# microcontroller on the same clock, keeps their paths short.
set static [get_ports {en t[*]}]
set_input_delay 5.0 -max -clock clk $static
set_input_delay 0.0 -min -clock clk $static
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $static

# DAC groups, sampler and comparator clock gate, valid 1.2 ns after the falling edge
set switching [get_ports {sp[*] sn[*] trk cmp_en}]
set_output_delay 8.8 -max -clock clk -clock_fall $switching
set_output_delay 0.0 -min -clock clk -clock_fall $switching

# Delay-line enable and trim
# They change at a frame boundary and the first comparison starts three
# clocks later, so half a clock is ample.
set delay_line [get_ports {den tq[*]}]
set_output_delay 5.0 -max -clock clk $delay_line
set_output_delay 0.0 -min -clock clk $delay_line

# Code and end of conversion to the microcontroller
set result [get_ports {code[*] eoc}]
set_output_delay 3.0 -max -clock clk $result
set_output_delay 0.0 -min -clock clk $result

# Load each DAC group with its plate switches and the 8 fF wire estimate
# The gates count about 10 fF per square micron, overlap included.
set_load 0.100 [get_ports {sp[5] sn[5]}]
set_load 0.055 [get_ports {sp[4] sn[4]}]
set_load 0.031 [get_ports {sp[3] sn[3]}]
set_load 0.020 [get_ports {sp[2] sn[2]}]
set_load 0.014 [get_ports {sp[1] sn[1]}]
set_load 0.011 [get_ports {sp[0] sn[0]}]

# Load the other outputs with their wire estimates and gates
set_load 0.015 [get_ports trk]
set_load 0.007 [get_ports cmp_en]
set_load 0.010 $delay_line
set_load 0.020 $result
