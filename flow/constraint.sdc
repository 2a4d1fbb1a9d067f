# AMBIT sequencer constraints

# Read the decision-path budget in ns
# ORFS reads a copy of this file from its results folder, so the budget is
# found through AMBIT_BUDGET, which flow/config.mk and benches/seq_flow.py set.
# Each line is ".param budget_NAME = NUMBER" or a {sum} of names above it.
proc read_budget {path} {
    if {![file readable $path]} {
        error "constraint.sdc: cannot read the budget $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.param\s+(budget_\w+)\s*=\s*(.+)$} $line -> name text]} {
            error "constraint.sdc: line $number of $path is not a budget parameter: $line"
        }
        set text [string trim $text]
        if {[dict exists $values $name]} {
            error "constraint.sdc: $name is defined twice in $path"
        }
        if {[regexp {^\{(.*)\}$} $text -> body]} {
            set value [budget_sum $body $values "$path line $number"]
        } elseif {[string is double -strict $text]} {
            set value [expr {double($text)}]
        } else {
            error "constraint.sdc: line $number of $path is neither a number nor a sum: $text"
        }
        dict set values $name $value
    }
    return $values
}

# Add up the names and numbers of one {sum}
proc budget_sum {body values where} {
    set words [regexp -all -inline {[-+]|budget_\w+|[0-9.]+(?:[eE][-+]?[0-9]+)?|[^-+\s]+} $body]
    if {[llength $words] > 0 && [lindex $words 0] ni {+ -}} {
        set words [linsert $words 0 +]
    }
    if {[llength $words] == 0 || [llength $words] % 2} {
        error "constraint.sdc: cannot read the sum at $where"
    }
    set total 0.0
    foreach {sign word} $words {
        if {$sign ni {+ -} || $word in {+ -}} {
            error "constraint.sdc: cannot read the sum at $where"
        }
        if {[string match budget_* $word]} {
            if {![dict exists $values $word]} {
                error "constraint.sdc: $word is not defined above $where"
            }
            set value [dict get $values $word]
        } elseif {[string is double -strict $word]} {
            set value $word
        } else {
            error "constraint.sdc: cannot read $word in the sum at $where"
        }
        set total [expr {$sign eq "-" ? $total - $value : $total + $value}]
    }
    return $total
}

if {![info exists ::env(AMBIT_BUDGET)]} {
    error "constraint.sdc: AMBIT_BUDGET does not name the budget file"
}
set budget [read_budget $::env(AMBIT_BUDGET)]

# Look up one budget value in ns
proc budget_ns {name} {
    global budget
    if {![dict exists $budget $name]} {
        error "constraint.sdc: the budget has no $name"
    }
    return [expr {[dict get $budget $name] * 1e9}]
}

# Every delay below counts from the edge at the clk pin, where the core's
# clock gate starts too, so the tree's latency is part of each port budget.
# ORFS takes the period for synthesis from the create_clock line, so it is
# written out and checked against the budget.
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.15 [get_ports clk]
if {abs([budget_ns budget_period] - 10.0) > 1e-6 || abs([budget_ns budget_fall] - 5.0) > 1e-6} {
    error "constraint.sdc: the clock differs from budget_period and budget_fall"
}

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decisions from the detector, sampled on the falling edge
# They are valid budget_need after the rising edge and hold until
# budget_hold after the falling edge. The detector's inverters drive them, so
# only their slew is given.
set decisions [get_ports {dp dn md}]
set_input_delay [budget_ns budget_need] -max -clock clk $decisions
set_input_delay [budget_ns budget_hold] -min -clock clk -clock_fall -add_delay $decisions
set_input_transition 0.2 $decisions

# Enable and trim from the microcontroller
# en passes a synchroniser and t is registered only at a frame boundary, so
# neither races a decision. Half a clock, as from a register of the
# microcontroller on the same clock, keeps their paths short.
set static [get_ports {en t[*]}]
set_input_delay 5.0 -max -clock clk $static
set_input_delay 0.0 -min -clock clk $static
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $static

# DAC groups, sampler and comparator clock gate, valid budget_control after the falling edge
set switching [get_ports {sp[*] sn[*] trk cmp_en}]
set_output_delay [expr {10.0 - [budget_ns budget_control]}] -max -clock clk -clock_fall $switching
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
