# AMBIT sequencer pin placement

# Place the decision and switching ports on the left edge
# The detector and the DAC lie on the same side of the sequencer in the
# macro, and this keeps dp, dn and md short to the flops that sample them.
set analog {dp dn md trk cmp_en}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend analog "sp\[$bit\]" "sn\[$bit\]"
}
set_io_pin_constraint -pin_names $analog -region left:*

# Place the microcontroller and delay-line ports on the right edge
set digital {en eoc den}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend digital "code\[$bit\]"
}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend digital "t\[$bit\]" "tq\[$bit\]"
}
set_io_pin_constraint -pin_names $digital -region right:*
