# ---------------------------------------------------------------------------
# wiring.tcl    Device rows, channels and spines for the drawn cells
# ---------------------------------------------------------------------------

# spacing in um
set track_pitch  0.9
set track_width  0.4
set channel_gap  0.9
set device_gap   2.0

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc pin {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

proc box_at {x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
}

# ---------------------------------------------------------------------------
# Device descriptions
# ---------------------------------------------------------------------------

# A description holds the generator call, the half sizes and the stubs, each
# stub as {dx dy direction net layer width} from the device's centre. The
# offsets are those of the kit's generators: a finger pitch of l + 0.29 um
# and a guard ring 0.57 um beyond the outer strips.

proc mos {name model w l nf drain gate source bulk} {
    set pitch [expr {$l + 0.29}]
    set half_width [expr {$nf * $pitch / 2.0 + 0.57}]
    if {[string match *pfet* $model]} {
        set half_height [expr {$w / 2.0 + 0.83}]
    } else {
        set half_height [expr {$w / 2.0 + 0.785}]
    }
    set first [expr {-$nf * $pitch / 2.0}]
    set stubs {}
    set paint {}

    # source and drain strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        if {$k % 2} {
            lappend paint [list via1 $x [expr {$w / 2.0 - 0.2}] 0.3 0.4]
            lappend stubs [list $x [expr {$w / 2.0 - 0.2}] up $drain met2 0.3]
        } else {
            lappend paint [list via1 $x [expr {-$w / 2.0 + 0.2}] 0.3 0.4]
            lappend stubs [list $x [expr {-$w / 2.0 + 0.2}] down $source met2 0.3]
        }
    }

    # gate bars over the gate contacts; the lower one only gives the
    # generator's small contact pads their minimum met1 area
    set bar [expr {$w / 2.0 + 0.2975}]
    set gate_x [expr {$first - 0.6}]
    set last_pad [expr {$first + ($nf - 0.5) * $pitch}]
    foreach y [list $bar [expr {-$bar}]] {
        lappend paint [list met1 [expr {($gate_x + $last_pad) / 2.0}] $y \
            [expr {$last_pad - $gate_x + 0.2}] 0.185]
    }
    lappend paint [list via1 $gate_x $bar 0.4 0.3]
    lappend stubs [list $gate_x $bar up $gate met2 0.3]

    # bulk from the bottom of the guard ring
    set bulk_x [expr {$half_width + 0.25}]
    lappend paint [list met1 [expr {$half_width}] [expr {-$half_height}] 0.5 0.23]
    lappend paint [list via1 $bulk_x [expr {-$half_height}] 0.4 0.3]
    lappend stubs [list $bulk_x [expr {-$half_height}] down $bulk met2 0.3]

    set call [list sky130::sky130_fd_pr__$model w $w l $l nf $nf viagb 100]
    return [list name $name call $call half_width $half_width \
        half_height $half_height stubs $stubs paint $paint]
}

# Resistors are the generator's snake. With an even number of segments both
# terminals sit on the lower edge; a single segment has one at each end.
proc resistor {name l nx first second bulk} {
    set half_width [expr {$nx * 0.83 / 2.0 + 0.325}]
    set stubs {}
    set paint {}
    if {$nx == 1} {
        set half_height [expr {$l / 2.0 + 2.645}]
        set ends [list [list 0 [expr {-$l / 2.0 - 1.0}] down $first] \
                       [list 0 [expr {$l / 2.0 + 1.0}] up $second]]
    } else {
        set half_height [expr {$l / 2.0 + 0.565}]
        set pad [expr {($nx - 1) * 0.83 / 2.0}]
        set ends [list [list [expr {-$pad}] [expr {-$l / 2.0 + 0.4}] down $first] \
                       [list $pad [expr {-$l / 2.0 + 0.4}] down $second]]
    }
    foreach end $ends {
        lassign $end x y direction net
        if {$nx > 1} { lappend paint [list mcon $x $y 0.35 0.5] }
        lappend paint [list via1 $x $y 0.3 0.4]
        lappend stubs [list $x $y $direction $net met2 0.3]
    }
    set bulk_x [expr {$half_width + 0.25}]
    lappend paint [list met1 [expr {$half_width}] [expr {-$half_height}] 0.5 0.23]
    lappend paint [list via1 $bulk_x [expr {-$half_height}] 0.4 0.3]
    lappend stubs [list $bulk_x [expr {-$half_height}] down $bulk met2 0.3]
    set call [list sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l nx $nx \
        snake 1 viagb 100]
    return [list name $name call $call half_width $half_width \
        half_height $half_height stubs $stubs paint $paint]
}

# The MIM generator puts the top plate on met4 and brings the bottom plate
# up to a met4 strip on its right edge.
proc mim {name w l top bottom} {
    set half_width [expr {$w / 2.0 + 0.93}]
    set half_height [expr {$l / 2.0 + 0.2}]
    set stubs [list \
        [list -0.73 [expr {-$l / 2.0 + 0.7}] down $top met4 0.8] \
        [list [expr {$w / 2.0 + 0.67}] [expr {-$l / 2.0}] down $bottom met4 0.48]]
    set call [list sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    return [list name $name call $call half_width $half_width \
        half_height $half_height stubs $stubs paint {}]
}

# ---------------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------------

# spines: list of {net x}; spine_span: x,net -> {low high}
proc spine {net x {low ""} {high ""}} {
    global spines spine_span
    lappend spines [list $net $x]
    set spine_span($net,$x) [list $low $high]
}

proc spine_reach {net x y} {
    global spine_span
    lassign $spine_span($net,$x) low high
    if {$low eq "" || $y < $low} { set low $y }
    if {$high eq "" || $y > $high} { set high $y }
    set spine_span($net,$x) [list $low $high]
}

proc spines_of {net} {
    global spines
    set found {}
    foreach entry $spines {
        if {[lindex $entry 0] eq $net} { lappend found [lindex $entry 1] }
    }
    return $found
}

proc draw_spines {} {
    global spines spine_span
    foreach entry $spines {
        lassign $entry net x
        lassign $spine_span($net,$x) low high
        if {$low eq "" || $low == $high} {
            error "spine of $net at $x joins nothing"
        }
        rect met4 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    }
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# Every device row has a channel of met3 tracks above it and one below it.
# Drains and gates reach the upper channel and sources, bulks and passive
# terminals the lower one, on met2 stubs (met4 for MIM plates). A net found
# in more than one channel joins them on a vertical met4 spine. Each net
# gets one track, from its leftmost to its rightmost stub or spine.
proc channel {stubs direction edge} {
    global track_pitch track_width channel_gap channel_nets
    set nets {}
    foreach stub $stubs {
        set net [lindex $stub 2]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set index 0
    foreach net $nets {
        if {$direction eq "up"} {
            set y [expr {$edge + $channel_gap + $index * $track_pitch}]
        } else {
            set y [expr {$edge - $channel_gap - $index * $track_pitch}]
        }
        set xs {}
        foreach stub $stubs {
            lassign $stub x start stub_net layer width
            if {$stub_net ne $net} continue
            lappend xs $x
            rect $layer [expr {$x - $width / 2.0}] [expr {min($start, $y)}] \
                [expr {$x + $width / 2.0}] [expr {max($start, $y)}]
            if {$layer eq "met2"} {
                centered via2 $x $y 0.4 0.4
            } else {
                centered via3 $x $y 0.4 0.4
            }
        }
        foreach x [spines_of $net] {
            lappend xs $x
            centered via3 $x $y 0.4 0.4
            spine_reach $net $x $y
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        rect met3 $left [expr {$y - $track_width / 2.0}] $right [expr {$y + $track_width / 2.0}]
        lappend channel_nets($net) [list $left $y $right]
        incr index
    }
    return [expr {$edge + ($direction eq "up" ? 1 : -1) * \
        ($channel_gap + [llength $nets] * $track_pitch)}]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Places the devices left to right from x_start with their lower channel
# starting at y_base, and returns the top of the upper channel.
proc row {devices x_start y_base} {
    global device_gap track_pitch channel_gap

    # channel depth first, so the devices sit above the lower tracks
    set tallest 0
    set lower_nets {}
    foreach device $devices {
        set tallest [expr {max($tallest, [dict get $device half_height])}]
        foreach stub [dict get $device stubs] {
            lassign $stub dx dy direction net
            if {$direction eq "down" && [lsearch -exact $lower_nets $net] < 0} {
                lappend lower_nets $net
            }
        }
    }
    set centre_y [expr {$y_base + $channel_gap + [llength $lower_nets] * $track_pitch \
        + $tallest + 0.6}]

    set x $x_start
    set lower_stubs {}
    set upper_stubs {}
    foreach device $devices {
        set half_width [dict get $device half_width]
        set half_height [dict get $device half_height]
        set centre_x [expr {$x + $half_width}]
        box_at [expr {$centre_x - $half_width}] [expr {$centre_y - $half_height}]
        set call [dict get $device call]
        magic::gencell [lindex $call 0] [dict get $device name] {*}[lrange $call 1 end]
        foreach shape [dict get $device paint] {
            lassign $shape layer dx dy width height
            centered $layer [expr {$centre_x + $dx}] [expr {$centre_y + $dy}] $width $height
        }
        foreach stub [dict get $device stubs] {
            lassign $stub dx dy direction net layer width
            set entry [list [expr {$centre_x + $dx}] [expr {$centre_y + $dy}] $net $layer $width]
            if {$direction eq "down"} { lappend lower_stubs $entry } else { lappend upper_stubs $entry }
        }
        set x [expr {$x + 2 * $half_width + $device_gap}]
    }

    channel $lower_stubs down [expr {$centre_y - $tallest - 0.6}]
    return [channel $upper_stubs up [expr {$centre_y + $tallest + 0.6}]]
}
