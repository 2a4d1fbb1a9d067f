# Detector block layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval detector {
    namespace import ::layout::*
    # List the devices as {type w l left gate right}, sized as in circuit/detector.spice,
    # type being n, p, nlvt or plvt
    variable devices {
        xclp1 {p 0.84 0.15 vdd  clkc clrb}
        xclp2 {p 0.84 0.15 clrb cd   vdd}
        xcdp  {p 0.42 0.15 vdd  clkc cd}
        xcln1 {n 1.5  0.15 clrb clkc cl1}
        xcln2 {n 1.5  0.15 cl1  cd   vss}
        xcdn  {n 0.42 1.5  vss  clkc cd}

        xap   {plvt 3   0.35 vdd  qp   qpb}
        xan   {nlvt 1.6 0.15 vss  qp   qpb}
        xbp1  {plvt 3   0.35 vdd  qpb  pup}
        xbn1  {nlvt 3   0.15 qp   qpb  foot}
        xbp2  {p 3    0.15 pup  qd   qp}
        xsp1  {n 1    0.15 qp   outp sp}
        xkp   {p 1    0.35 qp   dp   vdd}
        xsp2  {n 1    0.15 sp   qd   vss}
        xfp   {p 3    0.15 vdd  qp   dp}
        xfn   {n 1    0.15 vss  qp   dp}
        xrp   {p 3    0.15 qp   clrb vdd}
        xfe   {n 0.42 0.15 foot qd   vss}

        xkdp  {p 0.42 0.15 vdd  dd   qd}
        xrd   {p 2    0.15 qd   clrb vdd}
        xdip  {p 0.84 0.15 vdd  qd   dd}
        xkdn  {n 0.42 0.5  vss  dd   qd}
        xsd   {n 1.5  0.15 qd   dl   vss}
        xdin  {n 0.84 0.15 vss  qd   dd}
        xel1p {p 0.42 0.15 vdd  dl   dlb}
        xel1n {n 0.42 0.15 vss  dl   dlb}
        xel2p {p 1.5  0.15 vdd  dlb  de}
        xel2n {n 0.5  0.15 vss  dlb  de}
        xft   {n 3    0.15 foot de   vss}

        xrn   {p 3    0.15 vdd  clrb qn}
        xfc   {n 1    0.15 vss  clrb hold}
        xfh   {n 1    0.15 hold dd   foot}
        xgp   {p 3    0.15 dn   qn   vdd}
        xgn   {n 1    0.15 dn   qn   vss}
        xhp   {p 1    0.35 vdd  dn   qn}
        xsn2  {n 1    0.15 vss  qd   sn}
        xep2  {p 3    0.15 qn   qd   nup}
        xsn1  {n 1    0.15 sn   outn qn}
        xep1  {plvt 3   0.35 nup  qnb  vdd}
        xen1  {nlvt 3   0.15 foot qnb  qn}
        xcp   {plvt 3   0.35 qnb  qn   vdd}
        xcn   {nlvt 1.6 0.15 qnb  qn   vss}

        xmp3  {p 1.5  0.15 md   qd   m2}
        xmp2  {p 1.5  0.15 m2   dn   m1}
        xmp1  {p 1.5  0.15 m1   dp   vdd}
        xmn3  {n 0.5  0.15 md   qd   vss}
        xmn2  {n 0.5  0.15 vss  dn   md}
        xmn1  {n 0.5  0.15 md   dp   vss}
    }

    # Order the columns left to right as {pmos nmos ?width?}, "-" leaving a place empty.
    # The latch devices of the p side (xap to xrp) and the n side (xrn to xcp)
    # mirror each other about the deadline flag and the shared latch enables,
    # and xdip takes the width of the keeper column.  Series devices sit in
    # neighbouring columns, so that a bar joins them.  The dl pin drops over
    # xfc, whose column has no PMOS and whose NMOS has no stub to the channel.
    variable columns {
        {xclp1 xcln1} {xclp2 xcln2} {xcdp xcdn}
        {xap xan} {xbp1 xbn1} {xbp2 xsp1} {xkp xsp2} {xfp xfn} {xrp xfe}
        {xkdp xkdn} {xrd xsd} {xdip xdin 1.08} {xel1p xel1n} {xel2p xel2n} {- xft} {- xfc}
        {xrn xfh} {xgp xgn} {xhp xsn2} {xep2 xsn1} {xep1 xen1} {xcp xcn}
        {xmp3 xmn3} {xmp2 xmn2} {xmp1 xmn1}
    }

    # Join these nets with a metal1 bar between neighbouring contacts
    variable bars {cl1 sp sn m1 m2 pup nup hold}

    # Put pins on the left and right edges, and top pins at {column offset}
    variable side_pins {outp left outn left dp right dn right md right}
    variable top_pins {clkc {2 -0.7} dl {15 0}}

    variable gap 0.28
    variable margin_left 0.8
    variable margin_right 0.8
    variable rail 1.0
    variable pitch 0.4
    variable track_width 0.26
}

# Draw a device in a cell of its own, with its gate contact on the channel side
proc detector::device_cell {type w l} {
    variable geometry
    set cell [string map {. p} "detector_${type}fet_w${w}_l${l}"]
    if {[info exists geometry($cell)]} {
        return $cell
    }
    set row [string index $type 0]
    set flavour [expr {[string match *lvt $type] ? "_lvt" : ""}]
    set gate_layer [expr {[string match *lvt $type] ? "${row}fetlvt" : "${row}fet"}]
    new_cell $cell
    set params [sky130::sky130_fd_pr__${row}fet_01v8${flavour}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params viagate 0
    dict set params topc [expr {$row eq "n"}]
    dict set params botc [expr {$row eq "p"}]
    sky130::sky130_fd_pr__${row}fet_01v8${flavour}_draw $params

    # Record the diffusion and its contacts about the gate contact's centre
    lassign [find $gate_layer] gx1 gy1 gx2 gy2
    lassign [find ${row}diff] dx1 dy1 dx2 dy2
    lassign [find ${row}dc] cx1 cy1 cx2 cy2
    lassign [find pc] px1 py1 px2 py2
    set x0 [expr {($gx1 + $gx2) / 2.0}]
    set y0 [expr {($py1 + $py2) / 2.0}]
    set geometry($cell) [dict create \
        origin [list [expr {-$x0}] [expr {-$y0}]] size [expr {$dx2 - $dx1}] \
        left [expr {($cx1 + 0.085) - $x0}] right [expr {($cx2 - 0.085) - $x0}] \
        bottom [expr {$gy1 - $y0}] top [expr {$gy2 - $y0}]]
    return $cell
}

# Place the columns and list every contact that the wiring must serve
proc detector::plan {} {
    variable devices
    variable columns
    variable geometry
    variable gap
    variable margin_left
    variable margin_right
    variable bars
    variable side_pins
    variable top_pins
    variable centres
    variable width
    variable landings
    variable placed

    # Place every listed device exactly once
    set listed {}
    foreach column $columns {
        foreach name [lrange $column 0 1] {
            if {$name ne "-"} {lappend listed $name}
        }
    }
    foreach {name device} $devices {
        set count [llength [lsearch -all -exact $listed $name]]
        if {$count != 1} {
            error "detector: device $name is in $count columns"
        }
    }
    if {[llength $listed] != [dict size $devices]} {
        error "detector: the columns name a device that is not listed"
    }

    # Draw each device size once
    foreach {name device} $devices {
        lassign $device type w l
        set cells($name) [device_cell $type $w $l]
    }

    # Space the columns by their widest device
    set x $margin_left
    set centres {}
    foreach column $columns {
        lassign $column pmos nmos minimum
        set size [expr {$minimum eq "" ? 0 : $minimum}]
        foreach name [list $pmos $nmos] {
            if {$name ne "-"} {
                set size [expr {max($size, [dict get $geometry($cells($name)) size])}]
            }
        }
        lappend centres [expr {$x + $size / 2.0}]
        set x [expr {$x + $size + $gap}]
    }
    set width [expr {$x - $gap + $margin_right}]

    # List the terminals of every device
    set landings {}
    set placed {}
    foreach column $columns centre $centres {
        foreach name [lrange $column 0 1] side {p n} {
            if {$name eq "-"} continue
            lassign [dict get $devices $name] type w l left gate right
            set cell $cells($name)
            set shape $geometry($cell)
            lappend placed [list $name $cell [string index $type 0] $centre]
            foreach net [list $left $gate $right] \
                    where {left gate right} layer {m2 li m2} half {0.13 0.085 0.13} {
                set offset [expr {$where eq "gate" ? 0 : [dict get $shape $where]}]
                set kind [expr {$net in {vdd vss} ? "rail" : ($net in $bars ? "bar" : "stub")}]
                lappend landings [dict create net $net side $side layer $layer \
                    half $half x [expr {$centre + $offset}] kind $kind \
                    device $name where $where]
            }
        }
    }

    # Add the pins
    foreach {net edge} $side_pins {
        set x [expr {$edge eq "left" ? 0.25 : $width - 0.25}]
        lappend landings [dict create net $net side $edge layer m2 half 0.25 \
            x $x kind pin device {} where $edge]
    }
    foreach {net place} $top_pins {
        lassign $place index offset
        set x [expr {[lindex $centres $index] + $offset}]
        lappend landings [dict create net $net side p layer m2 half 0.19 \
            x $x kind pin device {} where top]
    }
}

# Give each net a horizontal track in the channel, track 0 being the top one.
# A PMOS stub that lies over an NMOS stub of another net on the same layer
# forces its net onto a higher track.  Pins on one edge keep a track between
# them, so that their 0.5 um pads stay apart.
proc detector::route {} {
    variable landings
    variable width
    variable tracks
    variable span
    variable count

    set spacing [dict create m2 0.14 li 0.17]
    set nets {}
    foreach landing $landings {
        if {[dict get $landing kind] in {stub pin}} {
            set net [dict get $landing net]
            if {$net ni $nets} {lappend nets $net}
            set x [dict get $landing x]
            set low [expr {$x - 0.2}]
            set high [expr {$x + 0.2}]
            if {[dict get $landing kind] eq "pin"} {
                if {[dict get $landing where] eq "left"} {set low 0.05}
                if {[dict get $landing where] eq "right"} {set high [expr {$width - 0.05}]}
            }
            if {[info exists span($net)]} {
                lassign $span($net) l h
                set low [expr {min($low, $l)}]
                set high [expr {max($high, $h)}]
            }
            set span($net) [list $low $high]
        }
    }

    # Collect the vertical constraints
    foreach net $nets {set below($net) {}}
    foreach upper $landings {
        if {[dict get $upper side] ne "p" || [dict get $upper kind] ni {stub pin}} continue
        foreach lower $landings {
            if {[dict get $lower side] ne "n" || [dict get $lower kind] ne "stub"} continue
            if {[dict get $upper layer] ne [dict get $lower layer]} continue
            if {[dict get $upper net] eq [dict get $lower net]} continue
            set reach [expr {[dict get $upper half] + [dict get $lower half] \
                + [dict get $spacing [dict get $upper layer]]}]
            if {abs([dict get $upper x] - [dict get $lower x]) < $reach} {
                lappend below([dict get $upper net]) [dict get $lower net]
            }
        }
    }

    # Note the edge of each net's side pin
    foreach landing $landings {
        if {[dict get $landing kind] eq "pin" && [dict get $landing where] ne "top"} {
            set edge([dict get $landing net]) [dict get $landing where]
        }
    }

    # Assign in constraint order, leftmost first among the free nets
    set order {}
    set waiting $nets
    while {[llength $waiting]} {
        set free {}
        foreach net $waiting {
            set blocked 0
            foreach other $waiting {
                if {$net in $below($other)} {set blocked 1}
            }
            if {!$blocked} {lappend free [list $net [lindex $span($net) 0]]}
        }
        if {![llength $free]} {
            error "detector: the channel constraints form a cycle among $waiting"
        }
        set net [lindex [lsort -real -index 1 $free] 0 0]
        lappend order $net
        set waiting [lsearch -all -inline -not -exact $waiting $net]
    }

    array unset tracks
    foreach net $order {
        set track 0
        foreach other $order {
            if {[info exists tracks($other)] && $net in $below($other)} {
                set track [expr {max($track, $tracks($other) + 1)}]
            }
        }
        lassign $span($net) low high
        while 1 {
            set clash 0
            foreach other [array names tracks] {
                lassign $span($other) l h
                if {$tracks($other) == $track && $low < $h + 0.14 && $l < $high + 0.14} {
                    set clash 1
                }
                if {[info exists edge($net)] && [info exists edge($other)]
                        && $edge($net) eq $edge($other)
                        && abs($tracks($other) - $track) < 2} {
                    set clash 1
                }
            }
            if {!$clash} break
            incr track
        }
        set tracks($net) $track
    }
    set count 0
    foreach net $order {set count [expr {max($count, $tracks($net) + 1)}]}
}

# Set the heights of the rows, the channel and the rails
proc detector::stack {} {
    variable placed
    variable geometry
    variable rail
    variable pitch
    variable count
    variable nmos_contact
    variable pmos_contact
    variable bottom_track
    variable height

    # Align the NMOS gate contacts, the tallest device 0.2 um above the vss rail
    set depth 0
    set reach 0
    foreach device $placed {
        lassign $device name cell type
        if {$type eq "n"} {
            set depth [expr {max($depth, -[dict get $geometry($cell) bottom])}]
        } else {
            set reach [expr {max($reach, [dict get $geometry($cell) top])}]
        }
    }
    set nmos_contact [expr {$rail + 0.2 + $depth}]

    # Keep the tracks 0.35 um from the gate contacts of both rows, so that a
    # local interconnect stub clears a long gate's contact next to it
    set bottom_track [expr {$nmos_contact + 0.35}]
    set top_track [expr {$bottom_track + $pitch * ($count - 1)}]
    set pmos_contact [expr {$top_track + 0.35}]
    set height [expr {$pmos_contact + $reach + 0.2 + $rail}]
}

proc detector::track_y {net} {
    variable tracks
    variable count
    variable pitch
    variable bottom_track
    return [expr {$bottom_track + $pitch * ($count - 1 - $tracks($net))}]
}

proc detector::draw_devices {} {
    variable placed
    variable geometry
    variable nmos_contact
    variable pmos_contact

    foreach device $placed {
        lassign $device name cell type centre
        lassign [dict get $geometry($cell) origin] dx dy
        set y [expr {$type eq "n" ? $nmos_contact : $pmos_contact}]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [i [expr {$centre + $dx}]] [i [expr {$y + $dy}]]
        identify $name
    }
}

# Draw the rails with their via1 arrays and taps
proc detector::draw_rails {} {
    variable width
    variable height
    variable rail
    variable top_pins
    variable centres
    variable rail_pieces

    # Lay vss along the bottom over the substrate taps
    rect m1 0 0 $width $rail
    rect m2 0 0 $width $rail
    rect via1 0.3 0.2 [expr {$width - 0.3}] [expr {$rail - 0.2}]
    set middle [expr {$rail / 2.0}]
    box values [i 0.6] [i [expr {$middle - 0.085}]] [i [expr {$width - 0.6}]] \
        [i [expr {$middle + 0.085}]]
    sky130::subconn_draw
    rect mcon 0.6 [expr {$middle - 0.085}] [expr {$width - 0.6}] [expr {$middle + 0.085}]

    # Lay vdd along the top, its metal2 opened 0.5 um round each top pin
    set low [expr {$height - $rail}]
    rect m1 0 $low $width $height
    set cuts {}
    foreach {net place} $top_pins {
        lassign $place index offset
        set x [expr {[lindex $centres $index] + $offset}]
        lappend cuts [list [expr {$x - 0.75}] [expr {$x + 0.75}]]
    }
    set rail_pieces {}
    set start 0
    foreach cut [lsort -real -index 0 $cuts] {
        lappend rail_pieces [list $start [lindex $cut 0]]
        set start [lindex $cut 1]
    }
    lappend rail_pieces [list $start $width]
    foreach piece $rail_pieces {
        lassign $piece x1 x2
        rect m2 $x1 $low $x2 $height
        rect via1 [expr {$x1 + 0.3}] [expr {$low + 0.2}] [expr {$x2 - 0.3}] [expr {$height - 0.2}]
    }

    # Tap the n-well under vdd, one well over the PMOS row
    variable pmos_contact
    set middle [expr {$height - $rail / 2.0}]
    set y1 [expr {$middle - 0.085}]
    set y2 [expr {$middle + 0.085}]
    rect nsd 0.48 $y1 [expr {$width - 0.48}] $y2
    rect li 0.52 $y1 [expr {$width - 0.52}] $y2
    rect nsc 0.6 $y1 [expr {$width - 0.6}] $y2
    rect mcon 0.6 $y1 [expr {$width - 0.6}] $y2
    rect nwell 0.3 [expr {$pmos_contact - 0.18}] [expr {$width - 0.3}] [expr {$height - 0.2}]
}

# Wire the contacts to the rails, bars and channel tracks
proc detector::draw_wiring {} {
    variable landings
    variable geometry
    variable placed
    variable rail
    variable height
    variable width
    variable span
    variable tracks
    variable track_width
    variable nmos_contact
    variable pmos_contact
    variable bars

    foreach device $placed {
        lassign $device name cell type
        set shape($name) $geometry($cell)
    }
    set track_half [expr {$track_width / 2.0}]

    # Draw the tracks
    foreach net [array names tracks] {
        lassign $span($net) x1 x2
        set y [track_y $net]
        rect m1 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
    }

    set vias {}
    array set bar_ends {}
    foreach landing $landings {
        dict with landing {}
        if {$kind eq "pin"} continue
        set edge [expr {$side eq "n" ? $nmos_contact + [dict get $shape($device) top] \
            : $pmos_contact + [dict get $shape($device) bottom]}]
        set inward [expr {$side eq "n" ? 1 : -1}]

        # Run supply contacts straight out to their rail
        if {$kind eq "rail"} {
            set far [expr {$side eq "n" ? $nmos_contact + [dict get $shape($device) bottom] \
                : $pmos_contact + [dict get $shape($device) top]}]
            set end [expr {$side eq "n" ? $rail / 2.0 : $height - $rail / 2.0}]
            rect m1 [expr {$x - 0.115}] [expr {min($far, $end)}] \
                [expr {$x + 0.115}] [expr {max($far, $end)}]
            continue
        }
        if {$kind eq "bar"} {
            lappend bar_ends($net) [list $x $edge $inward]
            continue
        }

        set y [track_y $net]
        if {$layer eq "li"} {
            set start [expr {$side eq "n" ? $nmos_contact : $pmos_contact}]
            rect li [expr {$x - 0.085}] [expr {min($start, $y) - 0.085}] \
                [expr {$x + 0.085}] [expr {max($start, $y) + 0.085}]
            lappend vias [list mcon [expr {$x - 0.085}] [expr {$y - 0.085}] \
                [expr {$x + 0.085}] [expr {$y + 0.085}]]
        } else {
            # Drop via1 at the channel end of the source or drain strip
            set inner [expr {$edge - $inward * 0.32}]
            rect m1 [expr {$x - 0.13}] [expr {min($edge, $inner)}] \
                [expr {$x + 0.13}] [expr {max($edge, $inner)}]
            rect m2 [expr {$x - 0.13}] [expr {min($inner, $y - 0.16)}] \
                [expr {$x + 0.13}] [expr {max($inner, $y + 0.16)}]
            set via [expr {$edge - $inward * 0.16}]
            lappend vias [list via1 [expr {$x - 0.13}] [expr {$via - 0.13}] \
                [expr {$x + 0.13}] [expr {$via + 0.13}]]
            lappend vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] \
                [expr {$x + 0.13}] [expr {$y + 0.13}]]
        }
    }

    # Bridge the gap between two neighbouring contacts
    foreach net $bars {
        lassign [lsort -real -index 0 $bar_ends($net)] first second
        if {[llength $bar_ends($net)] != 2} {
            error "detector: net $net needs exactly two contacts for its bar"
        }
        lassign $first x1 edge inward
        set x2 [lindex $second 0]
        set inner [expr {$edge - $inward * 0.26}]
        rect m1 [expr {$x1 - 0.115}] [expr {min($edge, $inner)}] \
            [expr {$x2 + 0.115}] [expr {max($edge, $inner)}]
    }

    # Paint the vias last, so that no metal paints over them
    foreach via $vias {
        rect {*}$via
    }
}

# Draw the pins on metal2 at the block edges
proc detector::draw_pins {} {
    variable landings
    variable width
    variable height
    variable rail
    variable rail_pieces

    foreach landing $landings {
        dict with landing {}
        if {$kind ne "pin"} continue
        set y [track_y $net]
        switch $where {
            left {
                set pin [list 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]]
            }
            right {
                set pin [list [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]]
            }
            top {
                # Drop from the top edge on metal3 to the net's track
                set pin [list [expr {$x - 0.25}] [expr {$height - 0.6}] \
                    [expr {$x + 0.25}] $height]
                rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$height - 0.05}]
            }
        }
        rect m2 {*}$pin
        if {$where eq "top"} {
            rect via2 [expr {$x - 0.14}] [expr {$height - 0.42}] \
                [expr {$x + 0.14}] [expr {$height - 0.14}]
            rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        label_port $net {*}$pin
    }

    # Label the supply pins on the rails' metal2, vdd on its widest piece
    label_port vss 0 0 $width $rail
    set widest {}
    foreach piece $rail_pieces {
        if {![llength $widest] || [lindex $piece 1] - [lindex $piece 0]
                > [lindex $widest 1] - [lindex $widest 0]} {
            set widest $piece
        }
    }
    label_port vdd [lindex $widest 0] [expr {$height - $rail}] [lindex $widest 1] $height
}

proc detector::label_port {net x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net center metal2
    port make
    set ::pins(detector:$net) [list met2 {*}[lmap value [list $x1 $y1 $x2 $y2] \
        {expr {round($value * 200.0) / 200.0}}]]
}

proc draw_detector {} {
    set saved [snap]
    snap internal

    # Plan the devices, columns and channel
    detector::plan
    detector::route
    detector::stack

    # Draw the block
    detector::new_cell detector
    detector::draw_devices
    detector::draw_rails
    detector::draw_wiring
    detector::draw_pins
    snap $saved
}
