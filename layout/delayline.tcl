# Delay line block layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval delayline {
    namespace import ::layout::*
    # List the devices as {model w l nf strips gate}, sized as in
    # circuit/delayline.spice, with the source and drain strips left to right
    variable devices {
        xi3p  {p  0.42 0.15 1 {vdd t3b} t3}
        xi3n  {n  0.42 0.15 1 {vss t3b} t3}
        xi4p  {p  0.42 0.15 1 {vdd t4b} t4}
        xi4n  {n  0.42 0.15 1 {vss t4b} t4}
        xienp {p  0.42 0.15 1 {vdd enb} en}
        xienn {n  0.42 0.15 1 {vss enb} en}

        xt0p  {p  1.8  0.15 1 {vdd a0} start}
        xt0n  {n  1.2  0.15 1 {vss a0} start}
        xc1p  {p  0.84 0.15 1 {c1b vdd} start}
        xc1n  {n  0.84 0.15 1 {c1b c1s} start}
        xc1s  {n  1    0.5  1 {c1s vss} nbc}
        xc1rp {pl 2    0.35 1 {vdd o1} c1b}
        xc1rn {n  0.42 0.15 1 {vss o1} c1b}
        xt1p  {p  1.5  0.15 1 {vdd a1} o1}
        xt1n  {n  1    0.15 1 {vss a1} o1}
        xc2p  {p  0.84 0.15 1 {c2b vdd} o1}
        xc2n  {n  0.84 0.15 1 {c2b c2s} o1}
        xc2s  {n  1    0.5  1 {c2s vss} nbc}
        xc2rp {pl 2    0.35 1 {vdd o2} c2b}
        xc2rn {n  0.42 0.15 1 {vss o2} c2b}
        xt2p  {p  1.5  0.15 1 {vdd a2} o2}
        xt2n  {n  1    0.15 1 {vss a2} o2}
        xc3p  {p  0.84 0.15 1 {c3b vdd} o2}
        xc3n  {n  0.84 0.15 1 {c3b c3s} o2}
        xc3s  {n  1    0.5  1 {c3s vss} nbc}
        xc3rp {pl 2    0.35 1 {vdd o3} c3b}
        xc3rn {n  0.42 0.15 1 {vss o3} c3b}
        xt3p  {p  1.5  0.15 1 {vdd a3} o3}
        xt3n  {n  1    0.15 1 {vss a3} o3}
        xd3p  {p  0.84 0.15 1 {vdd vdd} o3}
        xd3n  {n  0.84 0.15 1 {vss vss} o3}

        xhead {p  2    0.15 1 {vdd vb} enb}
        xzc   {n  0.42 0.15 1 {vss nbc} enb}
        xdc   {n  0.42 1.68 1 {nbc vss} nbc}

        xm0p  {pl 1.5  0.35 1 {a0 m01} t3}
        xm0n  {nl 1    0.15 1 {a0 m01} t3b}
        xm1p  {pl 1.5  0.35 1 {m01 a1} t3b}
        xm1n  {nl 1    0.15 1 {m01 a1} t3}
        xm2p  {pl 1.5  0.35 1 {a2 m23} t3}
        xm2n  {nl 1    0.15 1 {a2 m23} t3b}
        xm3p  {pl 1.5  0.35 1 {m23 a3} t3b}
        xm3n  {nl 1    0.15 1 {m23 a3} t3}
        xm4p  {pl 1.5  0.35 1 {m01 tap} t4}
        xm4n  {nl 1    0.15 1 {m01 tap} t4b}
        xm5p  {pl 1.5  0.35 1 {tap m23} t4b}
        xm5n  {nl 1    0.15 1 {tap m23} t4}

        xgp   {p  2    0.15 1 {vdd go} tap}
        xgn   {n  1    0.15 1 {vss go} tap}
        xfp   {p  0.84 0.15 1 {fb vdd} go}
        xfn   {n  0.84 0.15 1 {fb fs} go}
        xfs   {n  1    0.5  1 {fs vss} nbf}
        xfrp  {pl 2    0.35 1 {vdd dl} fb}
        xfrn  {n  0.84 0.15 1 {vss dl} fb}

        xsw2  {pl 2    0.35 2 {vb f2 vb} t2}
        xsw1  {pl 2    0.35 2 {f2 f3 f2} t1}
        xsw0  {pl 2    0.35 2 {f3 f4 f3} t0}
        xzf   {n  0.42 0.15 1 {vss nbf} enb}
        xdf   {n  0.42 1.68 1 {nbf vss} nbf}
    }

    # Order the columns left to right as {pmos nmos}, "-" leaving a place
    # empty. Every coarse stage and the fine stage take the same three
    # columns, and each stage output feeds its tap inverter before the next
    # stage, the dummy standing in for a fourth stage.
    variable columns {
        {xi3p xi3n} {xi4p xi4n} {xienp xienn} {xt0p xt0n}
        {xc1p xc1n} {- xc1s} {xc1rp xc1rn} {xt1p xt1n}
        {xc2p xc2n} {- xc2s} {xc2rp xc2rn} {xt2p xt2n}
        {xc3p xc3n} {- xc3s} {xc3rp xc3rn} {xt3p xt3n} {xd3p xd3n}
        {xhead xzc} {- xdc}
        {xm0p xm0n} {xm1p xm1n} {xm2p xm2n} {xm3p xm3n} {xm4p xm4n} {xm5p xm5n}
        {xgp xgn} {xfp xfn} {- xfs} {xfrp xfrn}
        {xsw2 -} {xsw1 -} {xsw0 -}
        {- xzf} {- xdf}
    }

    # List the resistors left to right as {name l nx left right}. Both
    # strings share the vb end, and each string ends over its diode.
    variable resistors {
        xrc  71.13 6 nbc vb
        xrf4 64.66 8 vb  f2
        xrf2 31.93 4 f2  f3
        xrf1 15.57 2 f3  f4
        xrf0 42.6  8 f4  nbf
    }

    # Bias nets run under the NMOS row, resistor nets above the PMOS row
    variable bias_nets {nbc nbf}
    variable resistor_nets {vb f2 f3 f4}
    variable bars {c1s c2s c3s fs}

    # Put the edge pins at {device offset}, beside a strip that no metal2
    # leaves in the channel
    variable top_pins {
        t3 {xi3p -0.27} t4 {xi4p -0.27} en {xienp -0.27}
        t2 {xsw2 0.4} t1 {xsw1 0.4} t0 {xsw0 0.4}
    }
    variable bottom_pins {start {xc1p 0.27} dl {xgp -0.27}}

    # Move the columns from xzf on, so that xdf sits under the fine string's end
    variable shifted xzf

    # Leave the vss rail's via row open where the core's vss strap lands.
    # The core sets this from the detector's width before it draws the delay line.
    variable strap_opening {46.1 49.1}

    variable gap 0.28
    variable margin_left 3.2
    variable margin_right 0.8
    variable rail 1.0
    variable pitch 0.4
    variable track_width 0.26
    # Keep the resistors' implant outlines apart, because merged outlines
    # of unequal height leave notches under the minimum implant width
    variable resistor_gap 1.3
}

# Draw a device in a cell of its own and record its strips and gate contact
# about the centre of its diffusion
proc delayline::device_cell {model w l nf bottom_gate} {
    variable geometry
    set type [string index $model 0]
    set flavour [expr {[string length $model] > 1 ? "_lvt" : ""}]
    set name "${type}fet_01v8$flavour"
    set cell [string map {. p} "delayline_${name}_w${w}_l${l}_nf${nf}_g$bottom_gate"]
    if {[info exists geometry($cell)]} {
        return $cell
    }
    new_cell $cell
    set params [sky130::sky130_fd_pr__${name}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params viagate 0
    set toward_channel [expr {$type eq "n" ? 1 : 0}]
    if {$bottom_gate} {set toward_channel 0}
    dict set params topc $toward_channel
    dict set params botc [expr {!$toward_channel}]
    sky130::sky130_fd_pr__${name}_draw $params

    lassign [find ${type}diff] dx1 dy1 dx2 dy2
    lassign [find ${type}dc] cx1 cy1 cx2 cy2
    lassign [find pc] px1 py1 px2 py2
    set x0 [expr {($dx1 + $dx2) / 2.0}]
    set step [expr {($cx2 - $cx1 - 0.17) / $nf}]
    if {abs($step - ($l + 0.29)) > 0.006} {
        error "delayline: $cell has strips [format %.3f $step] um apart"
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx1 + 0.085 + $k * $step - $x0}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx1 + 0.085 + ($k + 0.5) * $step - $x0}]
    }
    set geometry($cell) [dict create origin [list [expr {-$x0}] 0] \
        bottom $dy1 top $dy2 width [expr {$dx2 - $dx1}] \
        strips $strips gates $gates contact [list $py1 $py2]]
    return $cell
}

# Draw a serpentine resistor in a cell of its own. Magic extracts nx fingers
# of length f as nx * f + 0.13 nx - 4.29 um (measured on the kit's
# generator here), so the finger length is set to give the schematic's l.
# The generator centres each finger, so f is rounded to 0.01 um to keep its
# ends on the grid.
proc delayline::resistor_cell {length nx} {
    variable geometry
    set finger [expr {round(($length + 4.29 - 0.13 * $nx) / $nx * 100.0) / 100.0}]
    set cell [string map {. p} "delayline_res_high_po_0p35_nx${nx}_l$finger"]
    if {[info exists geometry($cell)]} {
        return $cell
    }
    new_cell $cell
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params l $finger
    dict set params nx $nx
    dict set params snake 1
    dict set params guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params

    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] bx1 by1 bx2 by2
    lassign [find xpc] tx1 ty1 tx2 ty2
    set geometry($cell) [dict create origin [list [expr {-$bx1}] [expr {-$by1}]] \
        width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] \
        left [expr {$tx1 + 0.175 - $bx1}] right [expr {$tx2 - 0.175 - $bx1}] \
        terminal [list [expr {$ty1 - $by1}] [expr {$ty2 - $by1}]]]
    return $cell
}

# Place the columns and the resistors, and list what each wire must reach
proc delayline::plan {} {
    variable devices
    variable columns
    variable resistors
    variable geometry
    variable gap
    variable margin_left
    variable margin_right
    variable resistor_gap
    variable shifted
    variable bias_nets
    variable centres
    variable placed
    variable width
    variable terminals

    # Draw each device and resistor size once
    foreach {name device} $devices {
        lassign $device model w l nf strips gate
        set bottom_gate [expr {$gate in $bias_nets}]
        set cells($name) [device_cell $model $w $l $nf $bottom_gate]
    }
    set resistor_cells {}
    foreach {name length nx left right} $resistors {
        lappend resistor_cells $name [resistor_cell $length $nx]
    }

    # Space the columns by their widest device
    set x $margin_left
    set centres {}
    set shift_from -1
    foreach column $columns index [lsearch -all $columns *] {
        set size 0
        foreach name $column {
            if {$name ne "-"} {
                set size [expr {max($size, [dict get $geometry($cells($name)) width])}]
            }
            if {$name eq $shifted} {set shift_from $index}
        }
        lappend centres [expr {$x + $size / 2.0}]
        set x [expr {$x + $size + $gap}]
    }

    # Set the resistors side by side, the coarse string's end over xdc
    set anchor [column_of xdc]
    set x [lindex $centres $anchor]
    set first [dict get $geometry([dict get $resistor_cells xrc]) left]
    set x [expr {$x - $first}]
    set terminals {}
    set placed_resistors {}
    foreach {name length nx left right} $resistors {
        set shape $geometry([dict get $resistor_cells $name])
        lappend placed_resistors [list $name [dict get $resistor_cells $name] $x]
        lappend terminals [list $left [expr {$x + [dict get $shape left]}]] \
            [list $right [expr {$x + [dict get $shape right]}]]
        set x [expr {$x + [dict get $shape width] + $resistor_gap}]
    }
    set resistor_end [expr {$x - $resistor_gap}]

    # Move the last columns right until xdf sits under the fine string's end
    set last [lindex $terminals end 1]
    set shift [expr {$last - [lindex $centres [column_of xdf]]}]
    if {$shift < 0} {
        error "delayline: the fine string ends [format %.2f [expr {-$shift}]] um short of xdf"
    }
    for {set k $shift_from} {$k < [llength $centres]} {incr k} {
        lset centres $k [expr {[lindex $centres $k] + $shift}]
    }
    set right_edge [expr {[lindex $centres end] \
        + [dict get $geometry($cells(xdf)) width] / 2.0 + $margin_right}]
    set width [expr {max($right_edge, $resistor_end + 1.6, 43.5)}]
    set width [expr {round($width * 10.0) / 10.0}]

    # Record every placed device
    set placed {}
    foreach column $columns centre $centres {
        foreach name $column side {p n} {
            if {$name eq "-"} continue
            lappend placed [list $name $cells($name) $side $centre]
        }
    }
    variable resistor_list $placed_resistors
}

# The x of a pin placed at {device offset}
proc delayline::pin_x {place} {
    variable centres
    lassign $place device offset
    return [expr {[lindex $centres [column_of $device]] + $offset}]
}

proc delayline::column_of {device} {
    variable columns
    foreach column $columns index [lsearch -all $columns *] {
        if {$device in $column} {return $index}
    }
    error "delayline: $device is in no column"
}

# List the wire ends that each channel must join. A landing is a dict of
# net, side (n from below, p from above), layer, x and half width.
proc delayline::landings {} {
    variable devices
    variable placed
    variable geometry
    variable bias_nets
    variable resistor_nets
    variable bars
    variable terminals
    variable top_pins
    variable bottom_pins
    variable lower
    variable upper
    variable drops

    set lower {}
    set upper {}
    array set gate_of {}
    foreach device $placed {
        lassign $device name cell side centre
        set gate_of($centre,$side) [lindex [dict get $devices $name] 5]
    }
    foreach device $placed {
        lassign $device name cell side centre
        lassign [dict get $devices $name] model w l nf strips gate
        set shape $geometry($cell)

        # Reach the gate through the channel unless it is a bias gate
        if {$gate ni $bias_nets} {
            set x [expr {$centre + [average [dict get $shape gates]]}]
            set at $x
            # Offset a PMOS gate whose NMOS below takes another net, so that
            # the two local interconnect stubs pass side by side
            if {$side eq "p" && [info exists gate_of($centre,n)]
                    && $gate_of($centre,n) ne $gate
                    && $gate_of($centre,n) ni $bias_nets} {
                set at [expr {$x + 0.45}]
            }
            lappend lower [dict create net $gate side $side layer li half 0.085 \
                x $at kind gate device $name from $x]
        }
        foreach net $strips offset [dict get $shape strips] {
            set x [expr {$centre + $offset}]
            if {$net in {vdd vss} || $net in $bars || $net in $bias_nets} continue
            if {$net in $resistor_nets} {
                lappend upper [dict create net $net side n layer m2 half 0.13 \
                    x $x kind strip device $name]
            } else {
                lappend lower [dict create net $net side $side layer m2 half 0.13 \
                    x $x kind strip device $name]
            }
        }
    }

    # Join each pair of neighbouring resistor ends of one net in the middle
    set drops {}
    set count [llength $terminals]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $terminals $k] net x
        if {$net in $bias_nets} {
            lappend drops [list $net $x]
            continue
        }
        lassign [lindex $terminals [expr {$k + 1}]] other x2
        if {$other ne $net} {
            error "delayline: resistor end $net at $x has no partner"
        }
        lappend upper [dict create net $net side p layer m2 half 0.13 \
            x [expr {($x + $x2) / 2.0}] kind junction device {} left $x right $x2]
        incr k
    }

    # Add the pins
    foreach {net place} $top_pins {
        lappend lower [dict create net $net side p layer m2 half 0.14 \
            x [pin_x $place] kind pin device {} where top]
    }
    foreach {net place} $bottom_pins {
        lappend lower [dict create net $net side n layer m2 half 0.14 \
            x [pin_x $place] kind pin device {} where bottom]
    }
}

proc delayline::average {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Give each net of a channel a horizontal track, track 0 being the lowest.
# A net reached from above at the x of another net reached from below must
# lie above it. Nets are packed left to right, one track at a time.
proc delayline::assign {landings drops} {
    set spacing [dict create m2 0.14 li 0.17]
    set nets {}
    foreach landing $landings {
        set net [dict get $landing net]
        if {$net ni $nets} {lappend nets $net}
        set low [expr {[dict get $landing x] - 0.2}]
        set high [expr {[dict get $landing x] + 0.2}]
        if {[info exists span($net)]} {
            lassign $span($net) l h
            set low [expr {min($low, $l)}]
            set high [expr {max($high, $h)}]
        }
        set span($net) [list $low $high]
    }

    # Collect the vertical constraints and refuse clashes on one side
    foreach net $nets {set below($net) {}}
    foreach one $landings {
        foreach two $landings {
            if {[dict get $one net] eq [dict get $two net]} continue
            if {[dict get $one layer] ne [dict get $two layer]} continue
            set reach [expr {[dict get $one half] + [dict get $two half] \
                + [dict get $spacing [dict get $one layer]]}]
            if {abs([dict get $one x] - [dict get $two x]) >= $reach} continue
            if {[dict get $one side] eq [dict get $two side]} {
                error "delayline: [dict get $one net] and [dict get $two net] meet at x = [dict get $one x]"
            }
            if {[dict get $one side] eq "p"} {
                lappend below([dict get $one net]) [dict get $two net]
            }
        }
    }

    # Keep the pass-through wires clear of every metal2 landing
    foreach drop $drops {
        lassign $drop net x
        foreach landing $landings {
            if {[dict get $landing layer] eq "m2"
                    && abs([dict get $landing x] - $x) < [dict get $landing half] + 0.07 + 0.14} {
                error "delayline: $net passes too near [dict get $landing net] at x = $x"
            }
        }
    }

    set tracks [dict create]
    set track 0
    while {[dict size $tracks] < [llength $nets]} {
        set ready {}
        foreach net $nets {
            if {[dict exists $tracks $net]} continue
            set free 1
            foreach other $below($net) {
                if {![dict exists $tracks $other] || [dict get $tracks $other] >= $track} {
                    set free 0
                }
            }
            if {$free} {lappend ready [list $net [lindex $span($net) 0]]}
        }
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net low
            if {$low > $end + 0.14} {
                dict set tracks $net $track
                set end [lindex $span($net) 1]
            }
        }
        incr track
        if {$track > 40} {
            error "delayline: the channel constraints form a cycle"
        }
    }
    set count 0
    dict for {net track} $tracks {set count [expr {max($count, $track + 1)}]}
    return [list $tracks $count [array get span]]
}

# Set the heights of the rows, channels, resistors and rails
proc delayline::stack {} {
    variable placed
    variable geometry
    variable rail
    variable pitch
    variable lower
    variable upper
    variable drops
    variable resistor_list
    variable lower_tracks
    variable upper_tracks
    variable lower_span
    variable upper_span
    variable y

    lassign [assign $lower $drops] lower_tracks lower_count lower_span
    lassign [assign $upper $drops] upper_tracks upper_count upper_span

    # Find the tallest device of each row and the reach of the gate contacts
    set deepest 0
    set tallest 0
    set n_reach 0
    set p_reach 0
    foreach device $placed {
        lassign $device name cell side
        set shape $geometry($cell)
        set height [expr {[dict get $shape top] - [dict get $shape bottom]}]
        lassign [dict get $shape contact] c1 c2
        if {$side eq "n"} {
            set deepest [expr {max($deepest, $height)}]
            if {$c1 > [dict get $shape top]} {
                set n_reach [expr {max($n_reach, $c2 - [dict get $shape top])}]
            }
        } else {
            set tallest [expr {max($tallest, $height)}]
            set p_reach [expr {max($p_reach, [dict get $shape bottom] - $c1)}]
        }
    }

    # Stack the bias line and the NMOS row over the vss rail
    dict set y bias [expr {$rail + 0.35}]
    dict set y ntop [expr {[dict get $y bias] + 0.15 + 0.16 + $deepest}]
    dict set y track0 [expr {[dict get $y ntop] + $n_reach + 0.1}]
    set top_track [expr {[dict get $y track0] + $pitch * ($lower_count - 1)}]
    dict set y pbot [expr {$top_track + 0.1 + $p_reach}]
    dict set y ptop [expr {[dict get $y pbot] + $tallest}]

    # Tap the well under a vdd bus over the PMOS row
    dict set y bus [expr {[dict get $y ptop] + 0.3}]
    dict set y upper0 [expr {[dict get $y bus] + 1.0 + 0.4}]
    set top_upper [expr {[dict get $y upper0] + $pitch * ($upper_count - 1)}]
    dict set y resistor [expr {$top_upper + 0.45}]
    set tallest_resistor 0
    foreach item $resistor_list {
        lassign $item name cell x
        set tallest_resistor [expr {max($tallest_resistor, [dict get $geometry($cell) height])}]
    }
    set height [expr {[dict get $y resistor] + $tallest_resistor + 0.4 + $rail}]
    dict set y height [expr {ceil($height * 10.0) / 10.0}]
}

proc delayline::track_y {channel net} {
    variable y
    variable pitch
    variable lower_tracks
    variable upper_tracks
    if {$channel eq "lower"} {
        return [expr {[dict get $y track0] + $pitch * [dict get $lower_tracks $net]}]
    }
    return [expr {[dict get $y upper0] + $pitch * [dict get $upper_tracks $net]}]
}

proc delayline::draw_devices {} {
    variable placed
    variable geometry
    variable resistor_list
    variable y

    foreach device $placed {
        lassign $device name cell side centre
        set shape $geometry($cell)
        lassign [dict get $shape origin] dx
        if {$side eq "n"} {
            set at [expr {[dict get $y ntop] - [dict get $shape top]}]
        } else {
            set at [expr {[dict get $y pbot] - [dict get $shape bottom]}]
        }
        box values 0 0 0 0
        getcell $cell child 0 0 parent [i [expr {$centre + $dx}]] [i $at]
        identify $name
    }
    foreach item $resistor_list {
        lassign $item name cell x
        lassign [dict get $geometry($cell) origin] dx dy
        box values 0 0 0 0
        getcell $cell child 0 0 parent [i [expr {$x + $dx}]] \
            [i [expr {[dict get $y resistor] + $dy}]]
        identify $name
    }
}

# Place a device's strip or gate in block coordinates
proc delayline::shape_of {name} {
    variable placed
    variable geometry
    variable y
    foreach device $placed {
        lassign $device device_name cell side centre
        if {$device_name ne $name} continue
        set shape $geometry($cell)
        if {$side eq "n"} {
            set shift [expr {[dict get $y ntop] - [dict get $shape top]}]
        } else {
            set shift [expr {[dict get $y pbot] - [dict get $shape bottom]}]
        }
        lassign [dict get $shape contact] c1 c2
        return [dict create side $side centre $centre \
            bottom [expr {$shift + [dict get $shape bottom]}] \
            top [expr {$shift + [dict get $shape top]}] \
            contact [list [expr {$shift + $c1}] [expr {$shift + $c2}]] \
            strip_x [lmap x [dict get $shape strips] {expr {$centre + $x}}] \
            gate_x [lmap x [dict get $shape gates] {expr {$centre + $x}}] \
            gate_half [expr {([lindex [dict get $shape strips] 1] \
                - [lindex [dict get $shape strips] 0] - 0.29) / 2.0}]]
    }
    error "delayline: $name is not placed"
}

# Draw the rails, the bias lines, the vdd bus and the well
proc delayline::draw_supplies {} {
    variable width
    variable rail
    variable y
    variable top_pins
    variable bottom_pins
    variable centres
    variable pieces
    variable lower_span
    variable upper_span
    variable terminals

    set height [dict get $y height]

    # Lay vss along the bottom over the substrate taps
    rect m1 0 0 $width $rail
    set middle [expr {$rail / 2.0}]
    box values [i 0.6] [i [expr {$middle - 0.085}]] [i [expr {$width - 0.6}]] \
        [i [expr {$middle + 0.085}]]
    sky130::subconn_draw
    rect mcon 0.6 [expr {$middle - 0.085}] [expr {$width - 0.6}] [expr {$middle + 0.085}]

    # Lay vdd along the top
    rect m1 0 [expr {$height - $rail}] $width $height

    # Open the metal2 of each rail round its pins
    foreach {edge pins low high} [list bottom $bottom_pins 0 $rail \
            top $top_pins [expr {$height - $rail}] $height] {
        set cuts {}
        foreach {net place} $pins {
            set x [pin_x $place]
            lappend cuts [list [expr {$x - 0.75}] [expr {$x + 0.75}]]
        }
        set list {}
        set start 0
        foreach cut [lsort -real -index 0 $cuts] {
            if {[lindex $cut 0] > $start} {lappend list [list $start [lindex $cut 0]]}
            set start [expr {max($start, [lindex $cut 1])}]
        }
        lappend list [list $start $width]
        dict set pieces $edge $list
        foreach piece $list {
            lassign $piece x1 x2
            rect m2 $x1 $low $x2 $high
            foreach part [via_parts $edge $x1 $x2] {
                lassign $part v1 v2
                rect via1 $v1 [expr {$low + 0.2}] $v2 [expr {$high - 0.2}]
            }
        }
    }

    # Join vdd and the bus past both ends of the resistors
    set bus [dict get $y bus]
    rect m1 0 $bus $width [expr {$bus + 1.0}]
    set left 1e9
    set right -1e9
    foreach {net range} $upper_span {
        lassign $range low high
        set left [expr {min($left, $low)}]
        set right [expr {max($right, $high)}]
    }
    foreach terminal $terminals {
        set left [expr {min($left, [lindex $terminal 1] - 0.6)}]
        set right [expr {max($right, [lindex $terminal 1] + 0.6)}]
    }
    set fill_end [expr {$left - 0.5}]
    set strap_start [expr {$right + 0.5}]
    if {$strap_start > $width - 0.5} {
        error "delayline: no room for the right vdd strap"
    }
    rect m1 0 $bus $fill_end [expr {$height - $rail / 2.0}]
    rect m1 $strap_start $bus $width [expr {$height - $rail / 2.0}]

    # Tap the n-well along the bus
    set middle [expr {$bus + 0.5}]
    set y1 [expr {$middle - 0.085}]
    set y2 [expr {$middle + 0.085}]
    rect nsd 0.48 $y1 [expr {$width - 0.48}] $y2
    rect li 0.52 $y1 [expr {$width - 0.52}] $y2
    rect nsc 0.6 $y1 [expr {$width - 0.6}] $y2
    rect mcon 0.6 $y1 [expr {$width - 0.6}] $y2
    rect nwell 0.3 [expr {[dict get $y pbot] - 0.55}] [expr {$width - 0.3}] [expr {$bus + 0.8}]
}

# Split a rail's via row, leaving it open where the core's vss strap lands,
# because contacts of two cells must not partly overlap
proc delayline::via_parts {edge x1 x2} {
    variable strap_opening
    set parts {}
    set ranges [list [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]]]
    if {$edge eq "bottom"} {
        lassign $strap_opening o1 o2
        set ranges [list [list [expr {$x1 + 0.3}] [expr {min($x2 - 0.3, $o1)}]] \
            [list [expr {max($x1 + 0.3, $o2)}] [expr {$x2 - 0.3}]]]
    }
    foreach range $ranges {
        lassign $range v1 v2
        if {$v2 - $v1 >= 0.26} {lappend parts $range}
    }
    return $parts
}

# Wire the devices to the rails, bias lines, bars and channel tracks
proc delayline::draw_wiring {} {
    variable devices
    variable placed
    variable bias_nets
    variable resistor_nets
    variable bars
    variable lower
    variable upper
    variable lower_span
    variable upper_span
    variable drops
    variable y
    variable track_width
    variable vias

    set vias {}
    set half [expr {$track_width / 2.0}]
    set bias_y [dict get $y bias]
    set bus_middle [expr {[dict get $y bus] + 0.5}]

    # Draw the tracks of both channels
    foreach channel {lower upper} spans [list $lower_span $upper_span] {
        foreach {net range} $spans {
            lassign $range x1 x2
            set ty [track_y $channel $net]
            rect m1 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
        }
    }

    # Join each device to its rails, bias line and bars
    array set bar_ends {}
    array set bias_ends {}
    set supply_x {}
    foreach device $placed {
        set name [lindex $device 0]
        lassign [dict get $devices $name] model w l nf strips gate
        set shape [shape_of $name]
        dict with shape {}
        lassign $contact c1 c2
        set bottom_gate [expr {$gate in $bias_nets}]
        if {$bottom_gate} {
            # Bridge the gates on local interconnect and drop to the bias line
            set g1 [expr {[lindex $gate_x 0] - $gate_half}]
            set g2 [expr {[lindex $gate_x end] + $gate_half}]
            set middle [average $gate_x]
            rect li $g1 $c1 $g2 $c2
            rect li [expr {$middle - 0.085}] [expr {$bias_y - 0.085}] \
                [expr {$middle + 0.085}] $c2
            lappend vias [list mcon [expr {$middle - 0.085}] [expr {$bias_y - 0.085}] \
                [expr {$middle + 0.085}] [expr {$bias_y + 0.085}]]
            lappend bias_ends($gate) $middle
        }
        foreach net $strips x $strip_x {
            if {$side eq "p" && $net eq "vdd"} {
                rect m1 [expr {$x - 0.115}] $top [expr {$x + 0.115}] $bus_middle
                lappend supply_x $x
            } elseif {$side eq "n" && $net eq "vss"} {
                # Drop on local interconnect under the bias line, stepping
                # clear of a bottom gate contact first
                set at $x
                if {$bottom_gate} {
                    set outward [expr {$x > $centre ? 1 : -1}]
                    set at [expr {$x + $outward * 0.15}]
                    rect li [expr {min($x, $at) - 0.085}] $bottom \
                        [expr {max($x, $at) + 0.085}] [expr {$bottom + 0.17}]
                }
                rect li [expr {$at - 0.085}] 0.4 [expr {$at + 0.085}] [expr {$bottom + 0.17}]
            } elseif {$net in $bias_nets} {
                if {$bottom_gate && $net eq $gate} {
                    # A diode: tie the drain strip to its own gate contact
                    set inner [expr {$x < $centre ? [lindex $gate_x 0] : [lindex $gate_x end]}]
                    rect li [expr {min($x, $inner) - 0.085}] $c1 \
                        [expr {max($x, $inner) + 0.085}] [expr {$bottom + 0.17}]
                } else {
                    rect li [expr {$x - 0.085}] [expr {$bias_y - 0.085}] \
                        [expr {$x + 0.085}] [expr {$bottom + 0.17}]
                    lappend vias [list mcon [expr {$x - 0.085}] [expr {$bias_y - 0.085}] \
                        [expr {$x + 0.085}] [expr {$bias_y + 0.085}]]
                    lappend bias_ends($net) $x
                }
            } elseif {$net in $bars} {
                lappend bar_ends($net) $x
            }
        }
    }

    # Merge neighbouring vdd strips under the bus, whose wide metal needs
    # more room round anything that meets it
    set supply [lsort -real $supply_x]
    foreach x1 [lrange $supply 0 end-1] x2 [lrange $supply 1 end] {
        if {$x2 - $x1 < 0.8} {
            set bus [dict get $y bus]
            rect m1 $x1 [expr {$bus - 0.3}] $x2 $bus
        }
    }

    # Bridge the switch and its starving device at the channel side
    foreach net $bars {
        if {[llength $bar_ends($net)] != 2} {
            error "delayline: net $net needs exactly two strips for its bar"
        }
        lassign [lsort -real $bar_ends($net)] x1 x2
        set top [dict get $y ntop]
        rect m1 [expr {$x1 - 0.115}] [expr {$top - 0.26}] [expr {$x2 + 0.115}] $top
    }

    # Run each bias line under the NMOS row
    foreach drop $drops {
        lassign $drop net x
        lappend bias_ends($net) $x
    }
    foreach net $bias_nets {
        set x1 [expr {[tcl::mathfunc::min {*}$bias_ends($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$bias_ends($net)] + 0.2}]
        rect m1 $x1 [expr {$bias_y - 0.15}] $x2 [expr {$bias_y + 0.15}]
    }

    # Reach the tracks of the lower channel
    foreach landing $lower {
        dict with landing {}
        set ty [track_y lower $net]
        switch $kind {
            gate {
                set shape [shape_of $device]
                lassign [dict get $shape contact] c1 c2
                set gate_x [dict get $shape gate_x]
                set gate_half [dict get $shape gate_half]
                if {[llength $gate_x] > 1} {
                    rect li [expr {[lindex $gate_x 0] - $gate_half}] $c1 \
                        [expr {[lindex $gate_x end] + $gate_half}] $c2
                }
                if {$x != $from} {
                    rect li [expr {min($x, $from) - 0.085}] $c1 \
                        [expr {max($x, $from) + 0.085}] $c2
                }
                rect li [expr {$x - 0.085}] [expr {min($c1, $ty - 0.085)}] \
                    [expr {$x + 0.085}] [expr {max($c2, $ty + 0.085)}]
                lappend vias [list mcon [expr {$x - 0.085}] [expr {$ty - 0.085}] \
                    [expr {$x + 0.085}] [expr {$ty + 0.085}]]
            }
            strip {
                set shape [shape_of $device]
                set edge [expr {$side eq "n" ? [dict get $shape top] : [dict get $shape bottom]}]
                strip_stub $x $edge [expr {$side eq "n" ? 1 : -1}] $ty
            }
            pin {
                pin_stack $net $x $ty $where
            }
        }
    }

    # Reach the tracks of the upper channel from the PMOS strips and the
    # resistor ends, and take the bias ends down to their lines
    foreach landing $upper {
        dict with landing {}
        set ty [track_y upper $net]
        if {$kind eq "strip"} {
            set shape [shape_of $device]
            strip_stub $x [dict get $shape top] 1 $ty
        } else {
            resistor_contact $left
            resistor_contact $right
            lassign [resistor_pad] p1 p2
            rect m1 $left $p1 $right $p2
            resistor_drop $x $ty
        }
    }
    foreach drop $drops {
        lassign $drop net x
        resistor_contact $x
        resistor_drop $x $bias_y
    }

    # Paint the contacts last, so that no metal paints over them
    foreach via $vias {
        rect {*}$via
    }
}

# Leave a strip at its channel end through a via and run metal2 to a track
proc delayline::strip_stub {x edge inward ty} {
    variable vias
    set inner [expr {$edge - $inward * 0.32}]
    rect m1 [expr {$x - 0.13}] [expr {min($edge, $inner)}] \
        [expr {$x + 0.13}] [expr {max($edge, $inner)}]
    set via [expr {$edge - $inward * 0.16}]
    set far [expr {$via - $inward * 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {min($far, $ty)}] [expr {$x + 0.13}] [expr {max($far, $ty)}]
    track_pad $x $ty
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$via - 0.13}] \
        [expr {$x + 0.13}] [expr {$via + 0.13}]]
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] \
        [expr {$x + 0.13}] [expr {$ty + 0.13}]]
}

# Land metal2 on a track, the pad widened across the track for the via
proc delayline::track_pad {x ty} {
    rect m2 [expr {$x - 0.16}] [expr {$ty - 0.13}] [expr {$x + 0.16}] [expr {$ty + 0.13}]
}

# The metal1 pad over a resistor end, in block coordinates
proc delayline::resistor_pad {} {
    variable y
    variable resistor_list
    variable geometry
    set cell [lindex $resistor_list 0 1]
    lassign [dict get $geometry($cell) terminal] t1 t2
    set base [dict get $y resistor]
    return [list [expr {$base + $t1}] [expr {$base + $t2}]]
}

# Contact a resistor end on metal1
proc delayline::resistor_contact {x} {
    variable vias
    lassign [resistor_pad] p1 p2
    rect m1 [expr {$x - 0.145}] $p1 [expr {$x + 0.145}] $p2
    lappend vias [list mcon [expr {$x - 0.085}] [expr {$p1 + 0.1}] \
        [expr {$x + 0.085}] [expr {$p2 - 0.1}]]
}

# Run metal2 from a resistor pad down to height ty
proc delayline::resistor_drop {x ty} {
    variable vias
    lassign [resistor_pad] p1 p2
    set via [expr {$p1 + 0.18}]
    rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] [expr {$via + 0.16}]
    track_pad $x $ty
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$via - 0.13}] \
        [expr {$x + 0.13}] [expr {$via + 0.13}]]
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] \
        [expr {$x + 0.13}] [expr {$ty + 0.13}]]
}

# Drop from an edge pin on metal3 to a track and label the pin
proc delayline::pin_stack {net x ty where} {
    variable vias
    variable y
    set height [dict get $y height]
    rect m2 [expr {$x - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] \
        [expr {$x + 0.13}] [expr {$ty + 0.13}]]
    lappend vias [list via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] \
        [expr {$x + 0.14}] [expr {$ty + 0.14}]]
    if {$where eq "top"} {
        set pin [list [expr {$x - 0.25}] [expr {$height - 0.6}] [expr {$x + 0.25}] $height]
        rect m3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$height - 0.05}]
        set via [expr {$height - 0.28}]
    } else {
        set pin [list [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6]
        rect m3 [expr {$x - 0.2}] 0.05 [expr {$x + 0.2}] [expr {$ty + 0.2}]
        set via 0.28
    }
    rect m2 {*}$pin
    lappend vias [list via2 [expr {$x - 0.14}] [expr {$via - 0.14}] \
        [expr {$x + 0.14}] [expr {$via + 0.14}]]
    label_port $net {*}$pin
}

proc delayline::label_port {net x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $net center metal2
    port make
    set ::pins(delayline:$net) [list met2 {*}[lmap value [list $x1 $y1 $x2 $y2] \
        {expr {round($value * 200.0) / 200.0}}]]
}

# Label the supplies on the widest metal2 piece of each rail
proc delayline::label_supplies {} {
    variable pieces
    variable rail
    variable y
    set height [dict get $y height]
    foreach {net edge low high} [list vss bottom 0 $rail vdd top [expr {$height - $rail}] $height] {
        set widest {0 0}
        foreach piece [dict get $pieces $edge] {
            if {[lindex $piece 1] - [lindex $piece 0] > [lindex $widest 1] - [lindex $widest 0]} {
                set widest $piece
            }
        }
        label_port $net [lindex $widest 0] $low [lindex $widest 1] $high
    }
}

proc draw_delayline {} {
    set saved [snap]
    snap internal

    # Plan the devices, resistors and channels
    delayline::plan
    delayline::landings
    delayline::stack

    # Draw the block
    delayline::new_cell delayline
    delayline::draw_devices
    delayline::draw_supplies
    delayline::draw_wiring
    delayline::label_supplies
    snap $saved
}
