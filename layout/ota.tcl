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
    source      {pfet_01v8_lvt  40    4     2}
    cascode     {pfet_01v8_lvt  40    4     2}
    fixed       {pfet_01v8_lvt  36.375 4    4}
    error_tail  {pfet_01v8_lvt  38    8     3}
    power_down  {pfet_01v8      2     0.15  1}
    input       {pfet_01v8_lvt  16    1     2}
    error       {pfet_01v8_lvt  80    1     2}
    load        {nfet_01v8      4     6     1}
    common      {nfet_01v8_lvt  3.5   8     1}
    reference   {nfet_01v8_lvt  4     4     1}
    fast_copy   {nfet_01v8_lvt  3     4     1}
    slow_copy   {nfet_01v8_lvt  5     4     1}
    driver      {nfet_01v8_lvt  30    1     2}
}

# Resistors: segment length and segments. Magic takes about 1.3 um off a
# snake at its bends, so the sensing segments are drawn long by that much
# and each half extracts to 255 um.
array set snake {
    sensing     {64.69  4}
    zero        {2.5    1}
    cascode     {30     1}
    slow        {151.15 8}
}

# MIM sides in um
array set plate {
    miller      22.4
    sensing     11.2
    slow        22.4
}

proc unit {key name drain gate source bulk} {
    global unit
    lassign $unit($key) model w l nf
    return [mos $name $model $w $l $nf $drain $gate $source $bulk]
}

proc segment {key name first second} {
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
set inner {tail tailmid biasmid sourcegate firstp firstn cmfb zerop zeron
           sense etail edump esense eslow fixe fixmid}
set x 0
foreach net [concat $ota_ports $inner] {
    spine $net $x
    set spine_x($net) $x
    set x [expr {$x + 1.5}]
}
set x_start [expr {$x + 2.0}]

# Compensation and CMFB capacitors, mirrored about the centre
set y [row [list \
    [plate miller    cc1  zerop  outp] \
    [plate sensing   cs1  sense  outp] \
    [plate sensing   cs2  sense  outn] \
    [plate miller    cc2  zeron  outn] \
    [plate slow      cslow eslow vss]] $x_start 0]

# Sensing resistors in two halves each, ABBA about the cascode resistor
set y [row [list \
    [segment zero     rz1    firstp       zerop] \
    [segment sensing  rs1a   outp         sense_mid_p] \
    [segment sensing  rs2a   outn         sense_mid_n] \
    [segment cascode  rcasc  sourcegate   ib] \
    [segment sensing  rs2b   sense_mid_n  sense] \
    [segment sensing  rs1b   sense_mid_p  sense] \
    [segment zero     rz2    firstn       zeron] \
    [segment slow     rslow  edump        eslow]] $x_start $y]

# First-stage loads ABBA about the CMFB diode's two units, common-mode
# loads and drivers mirrored outside them
set y [row [list \
    [unit driver    mdrv1    outp    firstp  vss  vss] \
    [unit common    mcmd1    firstp  firstp  vss  vss] \
    [unit common    mcmx1    firstp  firstn  vss  vss] \
    [unit load      mload2b  firstn  cmfb    vss  vss] \
    [unit load      mload1b  firstp  cmfb    vss  vss] \
    [unit load      mediode1 cmfb    cmfb    vss  vss] \
    [unit load      mediode2 cmfb    cmfb    vss  vss] \
    [unit load      mload1a  firstp  cmfb    vss  vss] \
    [unit load      mload2a  firstn  cmfb    vss  vss] \
    [unit common    mcmx2    firstn  firstp  vss  vss] \
    [unit common    mcmd2    firstn  firstn  vss  vss] \
    [unit driver    mdrv2    outn    firstn  vss  vss] \
    [unit reference mesense  esense  esense  vss  vss] \
    [unit reference medump   edump   edump   vss  vss] \
    [unit fast_copy mesub    cmfb    edump   vss  vss] \
    [unit slow_copy meslow   cmfb    eslow   vss  vss]] $x_start $y]

# Input pair and error pair, each ABBA in a well of its own, the input
# pair's on tailmid
set y [row [list \
    [unit input min1a   firstp  inp    tail   tailmid] \
    [unit input min2a   firstn  inn    tail   tailmid] \
    [unit input min2b   firstn  inn    tail   tailmid] \
    [unit input min1b   firstp  inp    tail   tailmid] \
    [unit error merr1a  esense  sense  etail  etail] \
    [unit error merr2a  edump   vcm    etail  etail] \
    [unit error merr2b  edump   vcm    etail  etail] \
    [unit error merr1b  esense  sense  etail  etail] \
    [unit error mfixr_a cmfb    vcm    fixe   fixe] \
    [unit error mfixr_b cmfb    vcm    fixe   fixe]] $x_start $y]

set y [row [list \
    [unit error_tail metail_a etail  sourcegate  vdd     vdd] \
    [unit error_tail metail_b etail  sourcegate  vdd     vdd] \
    [unit error_tail mfixe_a fixe    sourcegate  vdd     vdd] \
    [unit error_tail mfixe_b fixe    sourcegate  vdd     vdd] \
    [unit fixed      mfix    fixmid  sourcegate  vdd     vdd] \
    [unit fixed      mfixc   cmfb    ib          fixmid  vdd] \
    [unit power_down moff    ib      en          vdd     vdd]] $x_start $y]

# Cascodes: the tail's four units about the bias cascode
set y [row [list \
    [unit cascode mtailc_1  tail        ib  tailmid  vdd] \
    [unit cascode mtailc_2  tail        ib  tailmid  vdd] \
    [unit cascode mbiasc    sourcegate  ib  biasmid  vdd] \
    [unit cascode mtailc_3  tail        ib  tailmid  vdd] \
    [unit cascode mtailc_4  tail        ib  tailmid  vdd]] $x_start $y]

# Current sources: 21 equal units in a common-centroid block, each row the
# one opposite turned end for end. The two second-stage sources (a, b) and
# the tail (t) have their centroids on the bias unit (d), up to the extra
# biasmid track above the middle row.
set sources {
    {b a b t a b a}
    {b t a d a t b}
    {a b a t b a b}
}
set drains {a outp b outn t tailmid d biasmid}
set index 0
foreach pattern [lreverse $sources] {
    set devices {}
    foreach role $pattern {
        lappend devices [unit source msrc_$index [dict get $drains $role] sourcegate vdd vdd]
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
