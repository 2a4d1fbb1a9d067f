# AMBIT core layout

set layout_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $layout_dir]
foreach block {comparator detector delayline} {
    source [file join $layout_dir $block.tcl]
}

source [file join $layout_dir common.tcl]

namespace eval core {
    namespace import ::layout::*
    variable gap 2.9
    variable strap 1.0
    variable track 0.6
    variable channel_clear 1.0
    variable origin
    variable size
}

# Join metal2 and metal3 over an overlap of at least 0.4 x 0.4 um
proc core::via2 {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Size of a drawn block in um
proc core::measure {block} {
    load $block
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} {
        error "core: $block does not start at (0, 0)"
    }
    return [list $x2 $y2]
}

# A block's pin in core coordinates: x1 y1 x2 y2
proc core::pin {block port} {
    variable origin
    if {![info exists ::pins($block:$port)]} {
        error "core: $block has no pin $port"
    }
    lassign $::pins($block:$port) layer x1 y1 x2 y2
    if {$layer ne "met2"} {
        error "core: pin $block:$port is on $layer, not met2"
    }
    lassign $origin($block) x0 y0
    return [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

proc core::centre {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Label a port of the core on metal in the top cell
proc core::label_port {name layer rect} {
    lassign $rect x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name center $layer
    port make
}

# Stack metal1 to metal3 over a rectangle of at least 0.6 x 0.6 um
proc core::stack13 {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    via2 $x1 $y1 $x2 $y2
}

# A block's rail in core coordinates: its full width at the pin's height
proc core::rail {block port} {
    variable origin
    variable size
    lassign [pin $block $port] x1 y1 x2 y2
    lassign $origin($block) x0 y0
    lassign $size($block) width height
    return [list $x0 $y1 [expr {$x0 + $width}] $y2]
}

# Run a metal2 stub from a top or bottom edge pin to a metal3 track at height y
proc core::stub {rect y} {
    variable track
    lassign $rect x1 y1 x2 y2
    set half [expr {$track / 2.0}]
    rect m2 $x1 [expr {min($y1, $y - $half)}] $x2 [expr {max($y2, $y + $half)}]
    via2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Join edge pins through metal2 stubs to a metal3 track at height y
proc core::track {y pins} {
    variable track
    set half [expr {$track / 2.0}]
    set ends {}
    foreach {block port} $pins {
        set rect [pin $block $port]
        stub $rect $y
        lappend ends [lindex [centre $rect] 0]
    }
    set left [expr {[tcl::mathfunc::min {*}$ends] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}$ends] + 0.5}]
    rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

proc draw_core {} {
    set saved [snap]
    snap internal

    # Draw the blocks, the delay line last with its rail's via1 opened under
    # the vss strap right of the detector
    draw_comparator
    draw_detector
    foreach block {comparator detector} {
        set core::size($block) [core::measure $block]
    }
    lassign $core::size(comparator) cw ch
    lassign $core::size(detector) dw dh
    set strap_x [expr {$cw + $core::gap + $dw + 1.0}]
    set delayline::strap_opening [list [expr {$strap_x - 1.0}] [expr {$strap_x + $core::strap + 1.0}]]
    draw_delayline
    set core::size(delayline) [core::measure delayline]
    lassign $core::size(delayline) lw lh

    # Place the detector so that its comparator inputs sit level with the
    # comparator's outputs, which cross over in the gap between them
    set comparator_out [lindex [core::centre [list {*}[lrange $::pins(comparator:outp) 1 end]]] 1]
    set detector_in [lindex [core::centre [list {*}[lrange $::pins(detector:outn) 1 end]]] 1]
    set dx [expr {$cw + $core::gap}]
    set dy [expr {$comparator_out - $detector_in}]
    set lower_top [expr {max($ch, $dy + $dh)}]

    # Leave a channel of two tracks above the lower row for clkc and dl
    set clkc_y [expr {$lower_top + $core::channel_clear}]
    set dl_y [expr {$clkc_y + $core::channel_clear}]
    set ly [expr {$dl_y + $core::channel_clear}]
    set core::origin(comparator) {0 0}
    set core::origin(detector) [list $dx $dy]
    set core::origin(delayline) [list 0 $ly]

    cellname create core
    load core
    box values 0 0 0 0
    foreach block {comparator detector delayline} {
        lassign $core::origin($block) x y
        getcell $block child 0 0 parent [core::i $x] [core::i $y]
    }

    # Cross the comparator outputs over to the detector inputs
    set half [expr {$core::track / 2.0}]
    lassign [core::pin comparator outp] ax1 ay1 ax2 ay2
    lassign [core::pin detector outp] bx1 by1 bx2 by2
    set turn [expr {$cw + 0.8}]
    core::rect m2 $ax1 $ay1 [expr {$turn + $half}] $ay2
    core::via2 [expr {$turn - $half}] $ay1 [expr {$turn + $half}] $ay2
    core::rect m3 [expr {$turn - $half}] $ay1 [expr {$turn + $half}] $by2
    core::rect m3 [expr {$turn - $half}] $by1 [expr {$dx - 0.6}] $by2
    core::via2 [expr {$dx - 0.6}] $by1 $bx2 $by2
    lassign [core::pin comparator outn] ax1 ay1 ax2 ay2
    lassign [core::pin detector outn] bx1 by1 bx2 by2
    set turn [expr {$cw + 1.6}]
    core::rect m2 $ax1 $ay1 [expr {$turn + $half}] $ay2
    core::rect m2 [expr {$turn - $half}] $by1 [expr {$turn + $half}] $ay2
    core::rect m2 [expr {$turn - $half}] $by1 $bx2 $by2

    # Run clkc along the lower track and dl along the upper one
    core::track $clkc_y {comparator clkc detector clkc delayline start}
    core::track $dl_y {delayline dl detector dl}

    # Join vss: comparator and detector through a strap in the gap, and the
    # delay line through a strap right of the detector, into the met1 rails
    set strap $core::strap
    lassign [core::rail comparator vss] cx1 cy1 cx2 cy2
    lassign [core::rail detector vss] ex1 ey1 ex2 ey2
    lassign [core::rail delayline vss] lx1 ly1 lx2 ly2
    set gx1 [expr {$cw + 0.6}]
    set gx2 [expr {$gx1 + $strap}]
    core::rect m1 [expr {$cx2 - 0.5}] $cy1 $gx2 $cy2
    core::stack13 $gx1 $cy1 $gx2 $cy2
    core::rect m1 $gx1 $ey1 [expr {$ex1 + 0.5}] $ey2
    core::stack13 $gx1 $ey1 $gx2 $ey2
    core::rect m3 $gx1 $cy1 $gx2 $ey2
    set vss_label [list $gx1 [expr {$cy2 + 1.0}] $gx2 [expr {$cy2 + 2.0}]]
    set rx1 $strap_x
    set rx2 [expr {$rx1 + $strap}]
    if {$lx2 < $rx2 + 1.0} {
        error "core: the delay line, ending at $lx2 um, must reach past the vss strap right of the detector, ending at $rx2 um"
    }
    core::rect m1 [expr {$ex2 - 0.5}] $ey1 $rx2 $ey2
    core::stack13 $rx1 $ey1 $rx2 $ey2
    core::stack13 $rx1 $ly1 $rx2 $ly2
    core::rect m3 $rx1 $ey1 $rx2 $ly2

    # Join vdd: detector to comparator through the gap above the crossing,
    # and the delay line's top rail through a strap left of the core
    lassign [core::rail comparator vdd] cx1 cy1 cx2 cy2
    lassign [core::rail detector vdd] ex1 ey1 ex2 ey2
    lassign [core::rail delayline vdd] lx1 ly1 lx2 ly2
    core::rect m1 [expr {$cx2 - 0.5}] $cy1 $gx2 $cy2
    core::rect m1 $gx1 $cy1 $gx2 $ey2
    core::rect m1 $gx1 $ey1 [expr {$ex1 + 0.5}] $ey2
    set sx2 -1.0
    set sx1 [expr {$sx2 - $strap}]
    core::rect m1 $sx1 $cy1 [expr {$cx1 + 0.5}] $cy2
    core::stack13 $sx1 $cy1 $sx2 $cy2
    core::rect m1 $sx1 $ly1 [expr {$lx1 + 0.5}] $ly2
    core::stack13 $sx1 $ly1 $sx2 $ly2
    core::rect m3 $sx1 $cy1 $sx2 $ly2

    # Label the core's ports over the block pins and straps
    foreach {block port name} {
        comparator inp inp comparator inn inn
        detector dp dp detector dn dn detector md md
        delayline t4 t4 delayline t3 t3 delayline t2 t2 delayline t1 t1 delayline t0 t0
        delayline en en
    } {
        core::label_port $name m2 [core::pin $block $port]
    }
    core::label_port clkc m3 [list [expr {[lindex [core::pin comparator clkc] 0] - 0.2}] \
        [expr {$clkc_y - $half}] [expr {[lindex [core::pin comparator clkc] 2] + 0.2}] \
        [expr {$clkc_y + $half}]]
    core::label_port vdd m3 [list $sx1 $cy1 $sx2 $cy2]
    core::label_port vss m3 $vss_label

    snap $saved
}

# Draw, check and write the core
draw_core
load core
select top cell
set bbox [lmap value [box values] {expr {$value / 200.0}}]
puts "core: bounding box $bbox um"

# Write the GDS before the full DRC, after which Magic drops the resistor implant
set gds [file join $project_dir build layout core.gds]
file mkdir [file dirname $gds]
gds write $gds
drc style drc(full)
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
foreach {why boxes} [drc listall why] {
    puts "core: $why at [lmap value [lindex $boxes 0] {expr {$value / 200.0}}]"
}
puts "core: wrote $gds"
quit -noprompt
