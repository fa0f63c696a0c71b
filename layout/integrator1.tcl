# ---------------------------------------------------------------------------
# integrator1.tcl    First integrator: capacitor array, switches and OTA
# ---------------------------------------------------------------------------

set here [file dirname [info script]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

set parent integrator1
source $here/ota.tcl

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------

# Twelve 0.76 pF units, so Cs1 is two units and Ci1 four on each side. Rows
# are listed from the bottom, with c for a sampling unit, i for an
# integrating unit, p and n for the side and d for a dummy. Every group has
# its centroid at the array's centre, and a left-right mirror swaps the
# sides.
set unit_side  19.32
set pitch_x    24.0
set array_rows {
    {d  d  d  d  d  d  d  d}
    {d  ip cp ip in cn in d}
    {d  in cn in ip cp ip d}
    {d  d  d  d  d  d  d  d}
}
set top_net    {cp top_p ip sum_p in sum_n cn top_n}
set bottom_net {cp bottom_p ip outp in outn cn bottom_n}

# Gap above each row. The met2 tracks in a gap take the bottom plates of
# the row above it and the met5 tracks the top plates of the row below.
set gap_above {8.0 15.0 15.0}
set plate_half [expr {$unit_side / 2.0 + 0.2}]

# ---------------------------------------------------------------------------
# Integrator cell
# ---------------------------------------------------------------------------

load integrator1
set spines {}
array unset spine_span
array unset channel_nets

# OTA at the origin, its ports rising from its top edge
box_at 0 0
getcell ota child 0 0
set ota_x 0
set ota_port_net {vdd vdd vss vss inp sum_n inn sum_p outp outp outn outn ib ib vcm vcm en en}
foreach {port net} $ota_port_net {
    set port_x($port) [expr {$ota_x + $spine_x($port)}]
}
foreach port {vdd vss inp inn outp outn} {
    spine [dict get $ota_port_net $port] $port_x($port) $ota_top
}

# Array spines: p nets on the left, n nets mirrored on the right
set array_left [expr {$ota_x + 10.0}]
set array_right [expr {$array_left + 7 * $pitch_x}]
set mirror_axis [expr {($array_left + $array_right) / 2.0}]
foreach {net offset} {sum_p 14.0 top_p 17.0 outp 20.0 bottom_p 22.5} {
    set array_spine($net) [expr {$array_left - $offset}]
    spine $net $array_spine($net)
}
foreach {net twin} {sum_n sum_p top_n top_p outn outp bottom_n bottom_p} {
    set array_spine($net) [expr {2 * $mirror_axis - $array_spine($twin)}]
    spine $net $array_spine($net)
}
set dummy_spine [expr {$array_left + 6.0}]
spine vss $dummy_spine

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# Transmission gate: NMOS and PMOS side by side, as in circuits/tgate.spice
proc tgate {name a b ctl ctl_b wn wp nfp} {
    return [list \
        [mos ${name}_n nfet_01v8_lvt $wn 0.15 1 $a $ctl $b vss] \
        [mos ${name}_p pfet_01v8_lvt [expr {$wp / $nfp}] 0.35 $nfp $a $ctl_b $b vdd]]
}

set p_side [concat \
    [tgate sample_p  inp   bottom_p p1d   p1d_b   10 40 4] \
    [tgate plus_p    refp  bottom_p dacp  dacp_b  10 40 4] \
    [tgate minus_p   refn  bottom_p dacn  dacn_b  10 40 4] \
    [list [mos top_p1_p nfet_01v8_lvt 4 0.15 1 top_p p1  vcmi  vss]] \
    [list [mos top_p2_p nfet_01v8_lvt 4 0.15 1 top_p p2  sum_p vss]] \
    [list [mos reset_p  nfet_01v8_lvt 1 0.15 1 sum_p rst vcmi  vss]]]
set n_side [concat \
    [tgate sample_n  inn   bottom_n p1d   p1d_b   10 40 4] \
    [tgate plus_n    refn  bottom_n dacp  dacp_b  10 40 4] \
    [tgate minus_n   refp  bottom_n dacn  dacn_b  10 40 4] \
    [list [mos top_p1_n nfet_01v8_lvt 4 0.15 1 top_n p1  vcmi  vss]] \
    [list [mos top_p2_n nfet_01v8_lvt 4 0.15 1 top_n p2  sum_n vss]] \
    [list [mos reset_n  nfet_01v8_lvt 1 0.15 1 sum_n rst vcmi  vss]]]
set centre [concat \
    [tgate zero      bottom_p bottom_n dacz dacz_b 10 40 4] \
    [tgate reset_out outp     outn     rst  rst_b  2  4  1]]

set switch_base [expr {$ota_top + 4.0}]
set switch_top [row [concat $p_side $centre [lreverse $n_side]] \
    [expr {$array_left - 8.0}] $switch_base]

# ---------------------------------------------------------------------------
# Array drawing
# ---------------------------------------------------------------------------

set y [expr {$switch_top + 2.0 + $plate_half}]
set row_y {}
foreach pattern $array_rows gap [concat $gap_above 0] {
    lappend row_y $y
    set y [expr {$y + 2 * $plate_half + $gap}]
}

# units, with each dummy's plates shorted together
set row_index 0
foreach pattern $array_rows y $row_y {
    set column 0
    foreach role $pattern {
        set x [expr {$array_left + $column * $pitch_x}]
        box_at [expr {$x - $unit_side / 2.0 - 0.93}] [expr {$y - $plate_half}]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${row_index}_${column} \
            w $unit_side l $unit_side
        if {$role eq "d"} {
            rect met4 [expr {$x + $unit_side / 2.0 - 1.0}] [expr {$y - $unit_side / 2.0 + 1.0}] \
                [expr {$x + $unit_side / 2.0 + 0.6}] [expr {$y + $unit_side / 2.0 - 1.0}]
        }
        incr column
    }
    incr row_index
}

# dummy ring on met4, tied to vss by its own spine
set last_row [expr {[llength $array_rows] - 1}]
foreach row_index [list 0 $last_row] {
    set y [lindex $row_y $row_index]
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {$array_left + $column * $pitch_x}]
        rect met4 [expr {$x + $unit_side / 2.0 + 0.6}] [expr {$y - 2.0}] \
            [expr {$x + $pitch_x - $unit_side / 2.0}] [expr {$y + 2.0}]
    }
}
foreach column {0 7} {
    set x [expr {$array_left + $column * $pitch_x}]
    for {set row_index 0} {$row_index < $last_row} {incr row_index} {
        rect met4 [expr {$x - 2.0}] [lindex $row_y $row_index] \
            [expr {$x + 2.0}] [lindex $row_y [expr {$row_index + 1}]]
    }
}
spine_reach vss $dummy_spine [lindex $row_y 0]

# Bottom plates go down on met3 to met2 tracks and top plates up on met4 to
# met5 tracks. Both run out to the spines past the dummies.
proc array_track {net layer y xs} {
    global array_spine
    set spine_x $array_spine($net)
    set all [concat $xs $spine_x]
    set width [expr {$layer eq "met5" ? 1.6 : 0.4}]
    rect $layer [expr {[tcl::mathfunc::min {*}$all] - 0.8}] [expr {$y - $width / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$all] + 0.8}] [expr {$y + $width / 2.0}]
    if {$layer eq "met5"} {
        centered via4 $spine_x $y 1.6 1.6
    } else {
        centered via2 $spine_x $y 0.4 0.4
        centered met3 $spine_x $y 0.6 0.6
        centered via3 $spine_x $y 0.4 0.4
    }
    spine_reach $net $spine_x $y
}

foreach row_index {1 2} {
    set y [lindex $row_y $row_index]
    set pattern [lindex $array_rows $row_index]

    # bottom plates into the gap below, 2 um clear of the plates there
    # because a MIM keeps 1.34 um from unrelated met3 (capm.11)
    set gap_floor [expr {[lindex $row_y [expr {$row_index - 1}]] + $plate_half}]
    set index 0
    foreach net {bottom_p outp outn bottom_n} {
        set track_y [expr {$gap_floor + 2.0 + $index * 1.0}]
        set xs {}
        set column 0
        foreach role $pattern {
            if {$role ne "d" && [dict get $bottom_net $role] eq $net} {
                set x [expr {$array_left + $column * $pitch_x + 4.0}]
                lappend xs $x
                rect met3 [expr {$x - 0.3}] [expr {$track_y - 0.2}] \
                    [expr {$x + 0.3}] [expr {$y - $unit_side / 2.0}]
                centered via2 $x $track_y 0.4 0.4
            }
            incr column
        }
        if {[llength $xs]} { array_track $net met2 $track_y $xs }
        incr index
    }

    # top plates into the gap above
    set gap_floor [expr {$y + $plate_half}]
    set index 0
    foreach net {sum_p top_p top_n sum_n} {
        set track_y [expr {$gap_floor + 1.5 + $index * 3.3}]
        set xs {}
        set column 0
        foreach role $pattern {
            if {$role ne "d" && [dict get $top_net $role] eq $net} {
                set x [expr {$array_left + $column * $pitch_x - 4.0}]
                lappend xs $x
                rect met4 [expr {$x - 0.8}] [expr {$y + $unit_side / 2.0 - 1.0}] \
                    [expr {$x + 0.8}] [expr {$track_y + 0.8}]
                centered via4 $x $track_y 1.6 1.6
            }
            incr column
        }
        if {[llength $xs]} { array_track $net met5 $track_y $xs }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

draw_spines

foreach net {vdd vss inp inn refp refn vcmi p1 p1d p1d_b p2 dacp dacp_b
             dacn dacn_b dacz dacz_b rst rst_b} {
    lassign [lindex $channel_nets($net) 0] left y right
    pin $net met3 [expr {$left + 0.3}] $y
}
foreach net {outp outn} {
    lassign $spine_span($net,$array_spine($net)) low high
    pin $net met4 $array_spine($net) $high
}
foreach port {ib vcm en} {
    rect met4 [expr {$port_x($port) - 0.3}] [expr {$ota_top - 1.0}] \
        [expr {$port_x($port) + 0.3}] [expr {$ota_top + 2.0}]
    pin $port met4 $port_x($port) [expr {$ota_top + 1.5}]
}

# Phases that integrator 1 takes in its port list but does not use
set y $switch_base
foreach net {p2d p2d_b} {
    set x [expr {$array_left - 40.0}]
    rect met3 $x $y [expr {$x + 2.0}] [expr {$y + 0.4}]
    pin $net met3 [expr {$x + 1.0}] [expr {$y + 0.2}]
    set y [expr {$y + 1.5}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

gds write $out/integrator1.gds
quit -noprompt
