# Comparator layout

namespace eval comparator {
    variable width 14.0
    variable height 24.4
    variable centre 7.0
    variable rail 1.2
    variable kind
}

# Convert um to Magic internal units
proc comparator::iu {value} {
    return "[expr {round($value * 200)}]i"
}

# Paint a rectangle, corners in um in either order
proc comparator::rect {layer x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a rectangle given as offsets from the centre line, and its mirror
proc comparator::mirrored {layer dx1 y1 dx2 y2} {
    variable centre
    foreach side {-1 1} {
        rect $layer [expr {$centre + $side * $dx1}] $y1 \
            [expr {$centre + $side * $dx2}] $y2
    }
}

# Give the x of a point dx from the centre line on one side
proc comparator::at {side dx} {
    variable centre
    return [expr {$centre + $side * $dx}]
}

# Draw a via centred at a point with the kit's via procedures
proc comparator::via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set half [expr {$size / 2.0}]
    box values [iu [expr {$x - $half}]] [iu [expr {$y - $half}]] \
        [iu [expr {$x + $half}]] [iu [expr {$y + $half}]]
    sky130::via${level}_draw
}

# Draw a stack of vias from one metal up to another
proc comparator::stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Draw one device kind in its own cell and record where its parts are
proc comparator::device {name generator params} {
    variable kind
    set cell comparator_$name
    load $cell
    set p [sky130::${generator}_defaults]
    dict set p guard 0
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::${generator}_draw $p

    # Read the diffusion and gate contact back from the drawn cell
    select top cell
    select area ndiff,pdiff,ndiffc,pdiffc,nfet,pfet,nfetlvt,pfetlvt
    set diff [lmap v [select bbox] {expr {$v / 200.0}}]
    select top cell
    select area pc
    set contact [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    set strip [expr {[dict get $p l] / 2.0 \
        + [dict get $sky130::ruleset gate_to_diffcont]}]
    set kind($name) [dict create cell $cell strip $strip \
        bottom [lindex $diff 1] top [lindex $diff 3] \
        padlow [expr {[lindex $contact 1] - 0.03}] \
        padhigh [expr {[lindex $contact 3] + 0.03}]]
}

# Place a device with its diffusion bottom at y, flipped upside down if asked
proc comparator::place {name instance x y {flip 0}} {
    variable kind
    set k $kind($name)
    if {$flip} {
        set origin [expr {$y + [dict get $k top]}]
        set orient v
        set padlow [expr {$origin - [dict get $k padhigh]}]
        set padhigh [expr {$origin - [dict get $k padlow]}]
        set top [expr {$origin - [dict get $k bottom]}]
    } else {
        set origin [expr {$y - [dict get $k bottom]}]
        set orient 0
        set padlow [expr {$origin + [dict get $k padlow]}]
        set padhigh [expr {$origin + [dict get $k padhigh]}]
        set top [expr {$origin + [dict get $k top]}]
    }
    box values 0 0 0 0
    getcell [dict get $k cell] $orient child 0 0 parent [iu $x] [iu $origin]
    identify $instance
    set strip [dict get $k strip]
    return [dict create x $x left [expr {$x - $strip}] right [expr {$x + $strip}] \
        bottom $y top $top padlow $padlow padhigh $padhigh]
}

# Label a met2 pin, make it a port and record it for the core
proc comparator::pin {name x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name FreeSans 0.2um 0 0 0 c metal2
    port make
    set ::pins(comparator:$name) [list met2 $x1 $y1 $x2 $y2]
}

proc draw_comparator {} {
    set c $comparator::centre
    set width $comparator::width
    set height $comparator::height
    set rail $comparator::rail
    set saved_snap [snap]
    snap internal

    # Draw the device kinds, sized as in circuit/comparator.spice
    comparator::device pair sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.25 botc 0}
    comparator::device tail sky130_fd_pr__nfet_01v8 {w 3 l 0.15 topc 0}
    comparator::device nlatch sky130_fd_pr__nfet_01v8_lvt {w 1.5 l 0.15 botc 0}
    comparator::device ninv sky130_fd_pr__nfet_01v8 {w 1 l 0.15 botc 0}
    comparator::device platch sky130_fd_pr__pfet_01v8_lvt {w 1.5 l 0.35 topc 0}
    comparator::device latchreset sky130_fd_pr__pfet_01v8 {w 1 l 0.15 topc 0}
    comparator::device pairreset sky130_fd_pr__pfet_01v8 {w 0.6 l 0.15 topc 0}
    comparator::device pinv sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 topc 0}
    load comparator_mim
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 4.3
    dict set p l 4.3
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

    load comparator
    box values 0 0 0 0

    # Lay the power rails, met1 under met2, with a gap in vdd's met2 for clkc
    comparator::rect metal1 0 0 $width $rail
    comparator::rect metal2 0 0 $width $rail
    comparator::rect via1 0.5 0.45 [expr {$width - 0.5}] 0.75
    set vdd_low [expr {$height - $rail}]
    comparator::rect metal1 0 $vdd_low $width $height
    comparator::mirrored metal2 0.8 $vdd_low $c $height
    comparator::mirrored via1 1.1 [expr {$height - 0.75}] [expr {$c - 0.5}] \
        [expr {$height - 0.45}]

    # Tap the substrate under the vss rail and up both sides of the pair
    comparator::rect locali 0.37 0.3 [expr {$width - 0.37}] 0.9
    comparator::rect psd 0.3 0.25 [expr {$width - 0.3}] 0.95
    comparator::rect psc 0.45 0.32 [expr {$width - 0.45}] 0.49
    comparator::rect mcon 0.6 0.6 [expr {$width - 0.6}] 0.77
    set tap_top 16.6
    comparator::mirrored locali 4.57 0.3 5.16 $tap_top
    comparator::mirrored psd 4.55 0.25 5.15 $tap_top
    comparator::mirrored psc 4.91 1.1 5.08 [expr {$tap_top - 0.25}]
    comparator::mirrored mcon 4.63 1.1 4.8 [expr {$tap_top - 0.25}]
    comparator::mirrored metal1 4.57 0.5 4.86 $tap_top

    # Tap the n-well under the vdd rail
    set well_low 18.95
    comparator::rect nwell 0.1 $well_low [expr {$width - 0.1}] [expr {$height - 0.12}]
    comparator::rect locali 0.45 23.45 [expr {$width - 0.45}] 24.05
    comparator::rect nsd 0.4 23.4 [expr {$width - 0.4}] 24.1
    comparator::rect nsc 0.55 23.47 [expr {$width - 0.55}] 23.64
    comparator::rect mcon 0.7 23.8 [expr {$width - 0.7}] 23.97

    # Place the clocked tail, gates down towards the vss rail
    set tail_bottom 2.1
    set m7a [comparator::place tail xm7a [expr {$c - 0.8}] $tail_bottom]
    set m7b [comparator::place tail xm7b [expr {$c + 0.8}] $tail_bottom]

    # Join the tail gates and take clkc up at the centre
    set pad_low [dict get $m7a padlow]
    set pad_high [dict get $m7a padhigh]
    comparator::rect metal1 [expr {$c - 0.945}] $pad_low [expr {$c + 0.945}] $pad_high
    set clock_low [expr {($pad_low + $pad_high) / 2.0}]
    comparator::stack 1 4 $c $clock_low
    comparator::rect metal3 [expr {$c - 0.25}] [expr {$clock_low - 0.25}] \
        [expr {$c + 0.25}] [expr {$clock_low + 0.25}]

    # Tie the tail sources down to the vss rail
    foreach m [list $m7a $m7b] side {-1 1} {
        set outer [dict get $m [expr {$side < 0 ? "left" : "right"}]]
        comparator::rect metal1 [expr {$outer - $side * 0.115}] $tail_bottom \
            [expr {$c + $side * 1.6}] [expr {$tail_bottom + 0.35}]
        comparator::rect metal1 [expr {$c + $side * 1.3}] 0.5 \
            [expr {$c + $side * 1.6}] [expr {$tail_bottom + 0.35}]
    }

    # Bring the tail drains to the met3 tail spine at the centre
    set tail_bus 3.5
    foreach m [list $m7a $m7b] side {-1 1} {
        set inner [dict get $m [expr {$side < 0 ? "right" : "left"}]]
        comparator::via 1 $inner $tail_bus
    }
    comparator::rect metal2 [expr {$c - 0.71}] [expr {$tail_bus - 0.18}] \
        [expr {$c + 0.71}] [expr {$tail_bus + 0.18}]
    comparator::via 2 $c $tail_bus

    # Place the input pair: two rows, gates facing the input tracks between them
    set pitch 1.2
    set lower_row {xmd3 vss xm2c inn xm1c inp xm1d inp xm2d inn xmd4 vss}
    set upper_row {xmd1 vss xm1a inp xm2a inn xm2b inn xm1b inp xmd2 vss}
    set lower_bottom 5.7
    set upper_bottom 11.5
    set fingers {}
    foreach {row bottom flip} [list $lower_row $lower_bottom 0 $upper_row $upper_bottom 1] {
        set column 0
        foreach {instance gate} $row {
            set x [expr {$c + ($column - 2.5) * $pitch}]
            set m [comparator::place pair $instance $x $bottom $flip]
            lappend fingers [list $m $gate $flip]
            incr column
        }
    }

    # Run the input tracks from the left edge across the pair
    set inp_track 9.6
    set inn_track 10.6
    set track_end [expr {$c + 5.95}]
    foreach y [list $inp_track $inn_track] {
        comparator::rect metal2 0 [expr {$y - 0.25}] $track_end [expr {$y + 0.25}]
    }

    # Run the source and drain buses across each row
    set buses [dict create \
        0 [dict create fn 6.2 fp 7.2 tail 8.2] \
        1 [dict create tail 12.0 fn 13.0 fp 14.0]]
    foreach flip {0 1} {
        foreach net {fp fn} {
            set y [dict get $buses $flip $net]
            comparator::rect metal2 [expr {$c - 5.9}] [expr {$y - 0.18}] \
                [expr {$c + 5.9}] [expr {$y + 0.18}]
        }
        set y [dict get $buses $flip tail]
        comparator::rect metal2 [expr {$c - 3.5}] [expr {$y - 0.18}] \
            [expr {$c + 3.5}] [expr {$y + 0.18}]
        comparator::via 2 $c $y
    }
    comparator::rect metal3 [expr {$c - 0.2}] [expr {$tail_bus - 0.2}] \
        [expr {$c + 0.2}] [expr {[dict get $buses 1 tail] + 0.2}]

    # Connect every finger: drain left, source right, gate to its track
    foreach finger $fingers {
        lassign $finger m gate flip
        set x [dict get $m x]
        set tail_y [dict get $buses $flip tail]
        comparator::via 1 [dict get $m right] $tail_y
        if {$gate eq "vss"} {
            comparator::via 1 [dict get $m left] $tail_y
            set side [expr {$x < $c ? -1 : 1}]
            comparator::rect metal1 $x [dict get $m padlow] \
                [expr {$c + $side * 4.86}] [dict get $m padhigh]
            continue
        }
        set drain [expr {$gate eq "inp" ? "fp" : "fn"}]
        comparator::via 1 [dict get $m left] [dict get $buses $flip $drain]
        set track [expr {$gate eq "inp" ? $inp_track : $inn_track}]
        set pad [expr {$flip ? [dict get $m padhigh] : [dict get $m padlow]}]

        # Step the stubs to the far track aside, because the finger across the
        # gap in the same column goes to the other far track
        set shift 0.0
        if {($gate eq "inn") != $flip} {
            set outward [expr {$x < $c ? -1 : 1}]
            set shift [expr {($flip ? -0.3 : 0.3) * $outward}]
            comparator::rect metal1 [expr {min($x, $x + $shift) - 0.145}] \
                [dict get $m padlow] [expr {max($x, $x + $shift) + 0.145}] \
                [dict get $m padhigh]
        }
        set x [expr {$x + $shift}]
        comparator::rect metal1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] $track
        comparator::via 1 $x $track
    }

    # Place the latch and the output inverters, mirrored about the centre
    set n_bottom 15.1
    set p_bottom 19.55
    set outp_track 21.75
    set outn_track 22.55

    # Put the clock track between the xn and xp tracks, so both latch nodes
    # see the same coupling to clkc
    set xn_track 17.38
    set clock_track 18.04
    set xp_track 18.7

    foreach side {-1 1} nmos {xm3 xm4} pmos {xm5 xm6} reset {xs2 xs3} clear {xs1 xs4} \
            ninv {xip xin} pinv {xpp xpn} drain {fp fn} {
        set mn [comparator::place nlatch $nmos [comparator::at $side 0.9] $n_bottom]
        set mi [comparator::place ninv $ninv [comparator::at $side 3.75] [expr {$n_bottom + 0.5}]]
        set mp [comparator::place platch $pmos [comparator::at $side 0.9] $p_bottom]
        set mr [comparator::place latchreset $reset [comparator::at $side 2.4] $p_bottom]
        set mc [comparator::place pairreset $clear [comparator::at $side 5.0] $p_bottom]
        set mv [comparator::place pinv $pinv [comparator::at $side 3.75] $p_bottom]
        set inner [expr {$side < 0 ? "right" : "left"}]
        set outer [expr {$side < 0 ? "left" : "right"}]

        # Join each latch gate pair and the inverter gates across the gate tracks
        foreach pair [list [list $mn $mp] [list $mi $mv]] {
            lassign $pair low high
            set x [dict get $low x]
            comparator::rect metal1 [expr {$x - 0.155}] [dict get $low padlow] \
                [expr {$x + 0.155}] [dict get $high padhigh]
        }
        comparator::via 1 [dict get $mn x] [expr {$side < 0 ? $xp_track : $xn_track}]
        comparator::via 1 [dict get $mi x] [expr {$side < 0 ? $xn_track : $xp_track}]

        # Drop the reset gates onto the clock track
        foreach m [list $mr $mc] {
            set x [dict get $m x]
            comparator::rect metal1 [expr {$x - 0.145}] $clock_track \
                [expr {$x + 0.145}] [dict get $m padhigh]
            comparator::via 1 $x $clock_track
        }

        # Run the latch node spine and join the drains that sit on it
        set spine [comparator::at $side 1.75]
        comparator::rect metal1 [expr {$spine - 0.15}] $n_bottom \
            [expr {$spine + 0.15}] [dict get $mp top]
        comparator::rect metal1 [dict get $mn $outer] $n_bottom \
            $spine [expr {$n_bottom + 0.3}]
        comparator::rect metal1 [dict get $mp $outer] [expr {[dict get $mp top] - 0.3}] \
            $spine [dict get $mp top]
        comparator::rect metal1 [dict get $mr $inner] [expr {[dict get $mr top] - 0.3}] \
            $spine [dict get $mr top]
        comparator::via 1 $spine [expr {$side < 0 ? $xn_track : $xp_track}]

        # Run the output spine from the inverter drains up to the output track
        set out_x [comparator::at $side 3.1]
        set out_track [expr {$side < 0 ? $outp_track : $outn_track}]
        comparator::rect metal1 [expr {$out_x - 0.15}] [dict get $mi bottom] \
            [expr {$out_x + 0.15}] $out_track
        comparator::rect metal1 [dict get $mi $inner] [dict get $mi bottom] \
            $out_x [expr {[dict get $mi bottom] + 0.3}]
        comparator::rect metal1 [dict get $mv $inner] [expr {[dict get $mv top] - 0.3}] \
            $out_x [dict get $mv top]
        comparator::via 1 $out_x $out_track
        comparator::rect metal2 [expr {$out_x - 0.2}] [expr {$out_track - 0.25}] \
            $width [expr {$out_track + 0.25}]

        # Tie the inverter source to the tap spine
        comparator::rect metal1 [comparator::at $side 4.86] [dict get $mi bottom] \
            [dict get $mi $outer] [expr {[dict get $mi bottom] + 0.3}]

        # Take the pair drain node up its spine to the latch and reset switch
        set spine_x [comparator::at $side 5.7]
        comparator::rect metal1 [expr {$spine_x - 0.15}] \
            [expr {[dict get $buses 0 $drain] - 0.18}] \
            [expr {$spine_x + 0.15}] [dict get $mc top]
        foreach flip {0 1} {
            comparator::via 1 $spine_x [dict get $buses $flip $drain]
        }
        comparator::rect metal1 [dict get $mc $outer] [expr {[dict get $mc top] - 0.3}] \
            $spine_x [dict get $mc top]
        set drain_track [expr {$n_bottom + 0.18}]
        comparator::via 1 [dict get $mn $inner] $drain_track
        comparator::via 1 $spine_x $drain_track
        comparator::rect metal2 [expr {$spine_x + $side * 0.15}] [expr {$drain_track - 0.18}] \
            [expr {[dict get $mn $inner] - $side * 0.13}] [expr {$drain_track + 0.18}]

        # Tie the PMOS sources up to the vdd rail
        foreach {m end} [list $mp $inner $mr $outer $mc $inner $mv $outer] {
            set source [dict get $m $end]
            comparator::rect metal1 [expr {$source - 0.115}] [dict get $m top] \
                [expr {$source + 0.115}] $vdd_low
        }

        # Place the latch load with its bottom plate contact at the top. Magic's
        # capm.11 keeps unrelated met3 1.34 um from capm, which sets how far the
        # loads sit from the clkc riser and the top plate via stack.
        set cap_y 20.6
        box values 0 0 0 0
        getcell comparator_mim 270 \
            child 0 0 parent [comparator::iu [comparator::at $side 3.75]] [comparator::iu $cap_y]
        identify [expr {$side < 0 ? "xcln" : "xclp"}]
        set stack_y 16.1
        set plate_x [comparator::at $side 2.3]
        comparator::via 1 $spine $stack_y
        comparator::rect metal2 $spine [expr {$stack_y - 0.18}] $plate_x [expr {$stack_y + 0.18}]
        comparator::stack 2 4 $plate_x $stack_y
        comparator::rect metal3 [expr {$plate_x - 0.25}] [expr {$stack_y - 0.25}] \
            [expr {$plate_x + 0.25}] [expr {$stack_y + 0.25}]
        comparator::rect metal4 [expr {$plate_x - 0.2}] [expr {$stack_y - 0.2}] \
            [expr {$plate_x + 0.2}] [expr {$cap_y - 2.3}]

        # Strap the bottom plate down to the vss rail on met3
        set strap [comparator::at $side 5.85]
        comparator::rect metal3 [expr {$strap - 0.25}] 0.3 [expr {$strap + 0.25}] $cap_y
        comparator::via 2 $strap 0.6
    }

    # Run the latch and clock tracks across the gate gap
    comparator::rect metal2 [expr {$c - 3.95}] [expr {$xn_track - 0.18}] \
        [expr {$c + 1.1}] [expr {$xn_track + 0.18}]
    comparator::rect metal2 [expr {$c - 1.1}] [expr {$xp_track - 0.18}] \
        [expr {$c + 3.95}] [expr {$xp_track + 0.18}]
    comparator::rect metal2 [expr {$c - 5.2}] [expr {$clock_track - 0.18}] \
        [expr {$c + 5.2}] [expr {$clock_track + 0.18}]

    # Take clkc from the top pin down met3 to the clock track, then met4 to the tail
    comparator::stack 2 4 $c $clock_track
    comparator::rect metal3 [expr {$c - 0.2}] [expr {$clock_track - 0.2}] \
        [expr {$c + 0.2}] [expr {$height - 0.7}]
    comparator::via 2 $c [expr {$height - 0.7}]
    comparator::rect metal4 [expr {$c - 0.2}] [expr {$clock_low - 0.25}] \
        [expr {$c + 0.2}] [expr {$clock_track + 0.2}]

    # Label the pins on met2 at the block edges
    comparator::pin inp 0 [expr {$inp_track - 0.25}] 0.5 [expr {$inp_track + 0.25}]
    comparator::pin inn 0 [expr {$inn_track - 0.25}] 0.5 [expr {$inn_track + 0.25}]
    comparator::pin clkc [expr {$c - 0.25}] [expr {$height - 0.5}] \
        [expr {$c + 0.25}] $height
    comparator::rect metal2 [expr {$c - 0.25}] [expr {$height - 0.9}] \
        [expr {$c + 0.25}] $height
    comparator::pin outp [expr {$width - 0.5}] [expr {$outp_track - 0.25}] \
        $width [expr {$outp_track + 0.25}]
    comparator::pin outn [expr {$width - 0.5}] [expr {$outn_track - 0.25}] \
        $width [expr {$outn_track + 0.25}]
    comparator::pin vdd 0 $vdd_low [expr {$c - 0.8}] $height
    comparator::pin vss 0 0 $width $rail

    select top cell
    snap $saved_snap
}
