# ---------------------------------------------------------------------------
# ota.tcl    Two-stage Miller OTA drawn from the kit generators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] wiring.tcl]

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------

# Each entry gives the drawn unit: generator, finger width, length, fingers.
# Matched groups are built from equal units, so a schematic size change is
# one edit here and, where the unit count changes, one in the floorplan.
array set unit {
    source      {pfet_01v8_lvt  10    2     4}
    tail        {pfet_01v8_lvt  20    4     16}
    power_down  {pfet_01v8      2     0.15  1}
    input       {pfet_01v8_lvt  12    1.5   2}
    error       {pfet_01v8_lvt  10    0.5   1}
    load        {nfet_01v8      4     2     1}
    local       {nfet_01v8      4     2     2}
    diode       {nfet_01v8      4     2     1}
    driver      {nfet_01v8      5     1     4}
}

# Snake resistors: segment length and segments for each half. Magic takes
# about 0.4 to 1.3 um off a snake at its bends, so the segments are drawn
# long by that much and the extracted halves come to 510 and 255 um.
array set snake {
    averaging   {64.155  8}
    sensing     {64.69   4}
    zero        {3       1}
}

# MIM sides in um
array set plate {
    miller      22.4
    sensing     11.2
    averaging   10
}

proc unit {key name drain gate source bulk} {
    global unit
    lassign $unit($key) model w l nf
    return [mos $name $model $w $l $nf $drain $gate $source $bulk]
}

proc half {key name first second} {
    global snake
    lassign $snake($key) l nx
    return [resistor $name $l $nx $first $second vss]
}

proc plate {key name top bottom} {
    global plate
    return [mim $name $plate($key) $plate($key) $top $bottom]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

load ota
set spines {}
array unset spine_span
array unset channel_nets

# Ports come first, in the order the parent meets them from the left.
set ota_ports {vdd vss inp inn outp outn ib vcm en}
set inner {tail firstp firstn cmfb fcm zerop zeron sense etail edump}
set x 0
foreach net [concat $ota_ports $inner] {
    spine $net $x
    set spine_x($net) $x
    set x [expr {$x + 1.5}]
}
set x_start [expr {$x + 2.0}]

# Compensation and CMFB capacitors, mirrored about the centre
set y [row [list \
    [plate miller    cc1    zerop  outp] \
    [plate sensing   cs1    sense  outp] \
    [plate averaging cfcm1  fcm    firstp] \
    [plate averaging cfcm2  fcm    firstn] \
    [plate sensing   cs2    sense  outn] \
    [plate miller    cc2    zeron  outn]] $x_start 0]

# Resistors: each averaging and sensing resistor in two halves, so that
# every pair shares its centroid with the row's centre
set y [row [list \
    [half zero      rz1     firstp  zerop] \
    [half averaging rfcm1a  firstp  fcm_mid_p] \
    [half sensing   rs1a    outp    sense_mid_p] \
    [half averaging rfcm2a  firstn  fcm_mid_n] \
    [half sensing   rs2a    outn    sense_mid_n] \
    [half sensing   rs2b    sense_mid_n  sense] \
    [half averaging rfcm2b  fcm_mid_n    fcm] \
    [half sensing   rs1b    sense_mid_p  sense] \
    [half averaging rfcm1b  fcm_mid_p    fcm] \
    [half zero      rz2     firstn  zeron]] $x_start $y]

# First-stage loads and second-stage drivers, mirrored about the diodes
set y [row [list \
    [unit driver mdrv1    outp    firstp  vss  vss] \
    [unit local  mlocal1  firstp  fcm     vss  vss] \
    [unit load   mload1   firstp  cmfb    vss  vss] \
    [unit diode  mediode  cmfb    cmfb    vss  vss] \
    [unit diode  medump   edump   edump   vss  vss] \
    [unit load   mload2   firstn  cmfb    vss  vss] \
    [unit local  mlocal2  firstn  fcm     vss  vss] \
    [unit driver mdrv2    outn    firstn  vss  vss]] $x_start $y]

# Input pair interdigitated ABBA in its own well, then the CMFB pair
set y [row [list \
    [unit input min1a  firstp  inp  tail  tail] \
    [unit input min2a  firstn  inn  tail  tail] \
    [unit input min2b  firstn  inn  tail  tail] \
    [unit input min1b  firstp  inp  tail  tail] \
    [unit error merr1  cmfb    sense  etail  etail] \
    [unit error merr2  edump   vcm    etail  etail]] $x_start $y]

set y [row [list \
    [unit tail       mtail  tail  ib  vdd  vdd] \
    [unit power_down moff   ib    en  vdd  vdd]] $x_start $y]

# Current sources: 15 equal units in a common-centroid block. The two
# second-stage sources (a, b) have their centroids on the diode (d), as does
# the CMFB tail (e); the two corner units are dummies (x), off
# with every terminal on vdd.
set mirror {
    {b a b a x}
    {a e d e b}
    {x b a b a}
}
set drains {a outp b outn d ib e etail x vdd}
set index 0
foreach pattern [lreverse $mirror] {
    set devices {}
    foreach role $pattern {
        set gate [expr {$role eq "x" ? "vdd" : "ib"}]
        lappend devices [unit source msrc$index [dict get $drains $role] $gate vdd vdd]
        incr index
    }
    set y [row $devices $x_start $y]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set ota_top [expr {$y + 1.0}]
foreach net $ota_ports {
    spine_reach $net $spine_x($net) $ota_top
}
draw_spines
foreach net $ota_ports {
    pin $net met4 $spine_x($net) [expr {$ota_top - 0.5}]
}

# Magic drops the resistor implant from a second GDS written in one session,
# so the OTA is written by a run of its own and only sourced by its parent.
if {![info exists parent]} {
    set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
    file mkdir $out
    gds write $out/ota.gds
    quit -noprompt
}
