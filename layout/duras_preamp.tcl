# ============================================================================
# duras_preamp.tcl    Layout of the degenerated NMOS preamplifier
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Every finger is drawn as a device of its own, so a finger count sets how
# often the device name must appear in its row below.
#   name  drain    gate     source  w(um)  l(um)  fingers
set mos_sizes {
    XM1   outn     inp      isp     12     0.5    2
    XM2   outp     inn      isn     12     0.5    2
    XM3   itail_p  itail_p  vss     16     4      2
    XM4   isp      itail_p  vss     64     4      8
    XM5   itail_n  itail_n  vss     16     4      2
    XM6   isn      itail_n  vss     64     4      8
    XM7   injp     injp     vss     16     1      4
    XM8   isp      injp     vss     16     1      4
    XM9   injn     injn     vss     16     1      4
    XM10  isn      injn     vss     16     1      4
}

# Segments are joined in series, pairwise at the far end, so both ends of
# each resistor stay on the near side and the count must be even.
#   name  end_a  end_b  w(um)  l(um)  segments
set res_sizes {
    XRLP  vdda   outp   2      38.45  2
    XRLN  vdda   outn   2      38.45  2
    XRS   isp    isn    2      34.3   2
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom edge up. A dummy takes the finger size of its row.
# A finger drains on its outer side unless :l or :r names the side. In the
# pair every drain faces the other drain, so outp and outn see the same
# neighbours, and the sources face a dummy or each other.
set mos_rows {
    injection  {dummy XM8 XM7 XM10 XM9 XM9 XM10 XM7 XM8 XM8 XM7 XM10 XM9 XM9 XM10 XM7 XM8 dummy}
    tail       {dummy XM4 XM6 XM4 XM6 XM4 XM6 XM4 XM6 XM3 XM5 XM5 XM3 XM6 XM4 XM6 XM4 XM6 XM4 XM6 XM4 dummy}
    pair       {dummy XM1:r XM2:l XM2:r XM1:l dummy}
}
set res_row {XRLP XRLN XRS XRS XRLN XRLP}

# Vertical Metal3 runs that join the rows and end at a port on one edge.
#   net      x(um)  width(um)  edge
set runs {
    vss       0.0   0.6        bottom
    isp      -1.2   0.3        bottom
    isn       1.2   0.3        bottom
    inp      -4.2   0.3        bottom
    inn       4.2   0.3        bottom
    itail_p  -5.4   0.3        bottom
    itail_n   5.4   0.3        bottom
    injp     -7.2   0.3        bottom
    injn      7.2   0.3        bottom
    outp     -3.0   0.3        top
    outn      3.0   0.3        top
    vdda      0.0   0.6        top
}

# Nets drawn as pairs get tracks of equal span, mirrored about x = 0.
set pairs {{outp outn} {isp isn} {inp inn} {itail_p itail_n} {injp injn}}

# Order of the tracks in every row, from the lowest up, with a supply between
# the two sides, so that each output couples to its own source node alike.
set track_order {inp itail_p injp isp outn vss vdda outp isn injn itail_n inn}

set ports {inp inn outp outn itail_p itail_n isp isn injp injn vdda vss}

#   name             value(um)
set mos_gap          0.3
set res_gap          1.0
set track_pitch      0.6
set track_width      0.3
set via_size         0.2
set row_gap          0.6
set tap_height       0.46
set edge_margin      0.6

# Generator geometry of a one-finger sg13_lv_nmos and an rppd with 'bar 0',
# measured from the edges of the cell.
#   name             value(um)
set mos_side         0.34
set mos_end          0.37
set strip_inset      0.15
set strip_end        0.44
set pad_inset        0.15
set pad_half         0.08

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via_at {layer x y} {
    set half [expr {$::via_size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc in_track_order {nets} {
    return [lsort -command {apply {{a b} {
        expr {[lsearch $::track_order $a] - [lsearch $::track_order $b]}
    }}} $nets]
}

proc span_of {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc place_cell {generator instance x y params} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell $generator $instance {*}$params
    select cell $instance
    return [box values]
}

# The generators name their cells at random. The cells are renamed after
# this block and their sizes, so that the GDS is the same on every run and
# clashes with no other block in one library.
proc claim_cells {} {
    foreach cell [cellname list allcells] {
        if {[regexp {^sg13_lv_(nmos)_} $cell - kind] || [regexp {^(rppd)_} $cell - kind]} {
            set params [cellname property $cell parameters]
            set name duras_preamp_${kind}_w[dict get $params w]_l[dict get $params l]
            cellname rename $cell [string map {. p} $name]
        }
    }
}

set track_list {}
proc add_track {row net y xs} {
    lappend ::track_list [list $row $net $y $xs]
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
set extblock_script [file normalize layout/extblock.py]
file mkdir build/layout
cd build/layout

# Cells left by an earlier run would be loaded and drawn over, so they go first.
file delete -- {*}[glob -nocomplain duras_preamp.gds duras_preamp.mag duras_preamp_*.mag]
drc off
load duras_preamp -force
cellname delete (UNNAMED)
snap internal

foreach {name drain gate source w l fingers} $mos_sizes {
    set mos($name) [list $drain $gate $source [expr {double($w) / $fingers}] $l $fingers]
}
foreach {name end_a end_b w l segments} $res_sizes {
    if {$segments % 2} {
        error "$name needs an even number of segments"
    }
    set res($name) [list $end_a $end_b $w [expr {double($l) / $segments}] $segments]
}
foreach {net x width edge} $runs {
    set run($net) [list $x $width $edge]
}

# Pair partner of each net
foreach pair $pairs {
    lassign $pair first second
    set partner($first) $second
    set partner($second) $first
}

set block_left  0.0
set block_right 0.0
set y $edge_margin
set taps {}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
foreach {row tokens} $mos_rows {
    set units {}
    set drain_sides {}
    foreach token $tokens {
        lassign [split $token :] name side
        lappend units $name
        lappend drain_sides $side
    }
    set first [lindex [lsearch -inline -not -all $units dummy] 0]
    set finger_w [lindex $mos($first) 3]
    set finger_l [lindex $mos($first) 4]
    set half_w [expr {$finger_l / 2.0 + $mos_side}]
    set half_h [expr {$finger_w / 2.0 + $mos_end}]
    set pitch  [expr {2 * $half_w + $mos_gap}]
    set count  [llength $units]

    foreach unit $units {
        if {$unit eq "dummy"} {
            continue
        }
        incr placed($unit)
        set used($unit) $placed($unit)
        if {[lindex $mos($unit) 3] != $finger_w || [lindex $mos($unit) 4] != $finger_l} {
            error "$unit differs in finger size from its row $row"
        }
    }

    # nets of the row, gates drawn below the devices
    set gate_nets {}
    set diff_nets {}
    foreach unit $units {
        if {$unit eq "dummy"} {
            set nets {vss vss vss}
        } else {
            set nets [lrange $mos($unit) 0 2]
        }
        lassign $nets drain gate source
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
        foreach net [list $drain $source] {
            if {$net ni $diff_nets} {lappend diff_nets $net}
        }
    }

    set gate_nets [in_track_order $gate_nets]
    set diff_nets [in_track_order $diff_nets]

    # tap strip, then gate tracks, then the devices
    lappend taps [expr {$y + $tap_height / 2.0}]
    set y [expr {$y + $tap_height + $row_gap}]
    set gate_y {}
    foreach net $gate_nets {
        lappend gate_y [expr {$y + $track_width / 2.0}]
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 0.1}]
    set center_y [expr {$y + $half_h}]

    set diff_y {}
    set index 0
    foreach net $diff_nets {
        lappend diff_y [expr {$center_y + ($index - ([llength $diff_nets] - 1) / 2.0) * $track_pitch}]
        incr index
    }
    if {[llength $diff_nets] * $track_pitch > 2 * ($half_h - $strip_end) - 0.1} {
        error "row $row has too many source and drain nets for its finger width"
    }

    array unset points
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set x0 [expr {($i - ($count - 1) / 2.0) * $pitch - $half_w}]
        set cx [expr {$x0 + $half_w}]
        if {$unit eq "dummy"} {
            set nets {vss vss vss}
            set instance ${row}_dummy_$i
        } else {
            set nets [lrange $mos($unit) 0 2]
            set instance ${unit}_$used($unit)
            incr used($unit) -1
        }
        lassign $nets drain gate source
        place_cell sg13g2::sg13_lv_nmos $instance $x0 [expr {$center_y - $half_h}] \
            [list w $finger_w l $finger_l nf 1 topc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]

        set drain_side [lindex $drain_sides $i]
        if {$drain_side eq ""} {
            set drain_side [expr {$cx < 0 ? "l" : "r"}]
        }
        if {$drain_side eq "l"} {
            set left $drain
            set right $source
        } else {
            set left $source
            set right $drain
        }
        set strip_x [expr {$half_w - $strip_inset}]
        foreach net [list $left $right] side {-1 1} {
            set sx [expr {$cx + $side * $strip_x}]
            set ty [lindex $diff_y [lsearch $diff_nets $net]]
            via_at via1 $sx $ty
            lappend points($net,$ty) $sx
        }

        # gate strap from the lower contact down to its track
        set ty [lindex $gate_y [lsearch $gate_nets $gate]]
        set pad_y [expr {$center_y - $half_h + $pad_inset}]
        paint_rect metal1 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$pad_y + $pad_half}]
        via_at via1 $cx $ty
        lappend points($gate,$ty) $cx
    }

    foreach net $diff_nets ty $diff_y {
        add_track $row $net $ty $points($net,$ty)
    }
    foreach net $gate_nets ty $gate_y {
        add_track $row $net $ty $points($net,$ty)
    }
    array unset points

    set row_half [expr {$count * $pitch / 2.0}]
    set block_left  [expr {min($block_left, -$row_half)}]
    set block_right [expr {max($block_right, $row_half)}]
    set y [expr {$center_y + $half_h + $row_gap}]
}
foreach name [array names mos] {
    set fingers [lindex $mos($name) 5]
    if {![info exists placed($name)] || $placed($name) != $fingers} {
        error "$name is placed [expr {[info exists placed($name)] ? $placed($name) : 0}] times for $fingers fingers"
    }
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------
# Nets at the near (lower) and far (upper) end of every segment
set count [llength $res_row]
foreach name [array names res] {
    set seen($name) 0
}
set near_nets {}
set far_nets {}
foreach name $res_row {
    lassign $res($name) end_a end_b - - segments
    set k $seen($name)
    incr seen($name)
    if {$k % 2 == 0} {
        set near [expr {$k == 0 ? $end_a : "${name}_link$k"}]
        set far  ${name}_link[expr {$k + 1}]
    } else {
        set far  ${name}_link$k
        set near [expr {$k == $segments - 1 ? $end_b : "${name}_link[expr {$k + 1}]"}]
    }
    lappend segment_nets [list $near $far]
    if {$near ni $near_nets} {lappend near_nets $near}
    if {$far ni $far_nets} {lappend far_nets $far}
}
foreach name [array names seen] {
    set segments [lindex $res($name) 4]
    if {$seen($name) != $segments} {
        error "$name appears $seen($name) times for $segments segments"
    }
}

set near_nets [in_track_order $near_nets]
lappend taps [expr {$y + $tap_height / 2.0}]
set y [expr {$y + $tap_height + $row_gap}]
set near_y {}
foreach net $near_nets {
    lappend near_y [expr {$y + $track_width / 2.0}]
    set y [expr {$y + $track_pitch}]
}
set y [expr {$y + 0.1}]
set res_bottom $y

set widest 0.0
foreach name $res_row {
    set widest [expr {max($widest, [lindex $res($name) 2])}]
}
set pitch [expr {$widest + $res_gap}]
set res_top $y
for {set i 0} {$i < $count} {incr i} {
    set name [lindex $res_row $i]
    set width [lindex $res($name) 2]
    set segment_l [lindex $res($name) 3]
    lassign [lindex $segment_nets $i] near far
    set cx [expr {($i - ($count - 1) / 2.0) * $pitch}]
    set corners [place_cell sg13g2::rppd ${name}_$i [expr {$cx - $width / 2.0}] $res_bottom \
        [list w $width l $segment_l bar 0 guard 0 vias 0 doports 0]]
    set top [lindex $corners 3]
    set res_top [expr {max($res_top, $top)}]

    set ty [lindex $near_y [lsearch $near_nets $near]]
    paint_rect metal1 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] \
        [expr {$res_bottom + $pad_inset + $pad_half}]
    via_at via1 $cx $ty
    lappend points($near,$ty) $cx

    set pad_y [expr {$top - $pad_inset}]
    lappend far_pads [list $far $cx $pad_y]
}
set y [expr {$res_top + 0.1}]
set far_y {}
foreach net $far_nets {
    lappend far_y [expr {$y + $track_pitch - $track_width / 2.0}]
    set y [expr {$y + $track_pitch}]
}
foreach pad $far_pads {
    lassign $pad net cx pad_y
    set ty [lindex $far_y [lsearch $far_nets $net]]
    paint_rect metal1 [expr {$cx - 0.15}] [expr {$pad_y - $pad_half}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
    via_at via1 $cx $ty
    lappend points($net,$ty) $cx
}
foreach net $near_nets ty $near_y {
    add_track resistor $net $ty $points($net,$ty)
}
foreach net $far_nets ty $far_y {
    add_track resistor $net $ty $points($net,$ty)
}
set row_half [expr {$count * $pitch / 2.0}]
set block_left  [expr {min($block_left, -$row_half)}]
set block_right [expr {max($block_right, $row_half)}]
set y [expr {$y + $edge_margin}]
set block_top $y

# ----------------------------------------------------------------------------
# Substrate taps
# ----------------------------------------------------------------------------
foreach ty $taps {
    set half [expr {$tap_height / 2.0}]
    paint_rect psd $block_left [expr {$ty - $half}] $block_right [expr {$ty + $half}]
    paint_rect psc [expr {$block_left + 0.15}] [expr {$ty - 0.08}] [expr {$block_right - 0.15}] [expr {$ty + 0.08}]
    paint_rect metal1 [expr {$block_left + 0.08}] [expr {$ty - 0.15}] [expr {$block_right - 0.08}] [expr {$ty + 0.15}]
    add_track tap vss $ty {}
}

# ----------------------------------------------------------------------------
# Tracks and vertical runs
# ----------------------------------------------------------------------------
# A track spans its own points and the run of its net, mirrored about x = 0
# and widened to its partner's span when the net belongs to a pair.
foreach track $track_list {
    lassign $track row net ty xs
    if {[info exists run($net)]} {
        lappend xs [lindex $run($net) 0]
    }
    set reach 0.0
    foreach x $xs {
        set reach [expr {max($reach, abs($x))}]
    }
    set key $row,$net
    if {![info exists reach_of($key)]} {
        set reach_of($key) 0.0
    }
    set reach_of($key) [expr {max($reach_of($key), $reach)}]
    lappend run_y($net) $ty
}
foreach track $track_list {
    lassign $track row net ty xs
    if {$row eq "tap"} {
        continue
    }
    set reach $reach_of($row,$net)
    if {[info exists partner($net)] && [info exists reach_of($row,$partner($net))]} {
        set reach [expr {max($reach, $reach_of($row,$partner($net)))}]
    }
    if {[info exists run($net)]} {
        set left [expr {-$reach}]
        set right $reach
    } else {
        lassign [span_of $xs] left right
    }
    set half [expr {$track_width / 2.0}]
    paint_rect metal2 [expr {$left - $half}] [expr {$ty - $half}] [expr {$right + $half}] [expr {$ty + $half}]
}

foreach {net x width edge} $runs {
    set half [expr {$width / 2.0}]
    lassign [span_of $run_y($net)] low high
    if {$edge eq "bottom"} {
        set low 0.0
        set high [expr {$high + 0.15}]
    } else {
        set low [expr {$low - 0.15}]
        set high $block_top
    }
    paint_rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high

    foreach track $track_list {
        lassign $track row track_net ty
        if {$track_net ne $net} {
            continue
        }
        if {$row eq "tap"} {
            via_at via1 $x $ty
            paint_rect metal2 [expr {$x - $half}] [expr {$ty - 0.15}] [expr {$x + $half}] [expr {$ty + 0.15}]
        }
        via_at via2 $x $ty
    }

    # port on the run's end at the edge
    set index [expr {[lsearch $ports $net] + 1}]
    if {$edge eq "bottom"} {
        box values [grid [expr {$x - $half}]]um 0um [grid [expr {$x + $half}]]um [grid 0.3]um
    } else {
        box values [grid [expr {$x - $half}]]um [grid [expr {$block_top - 0.3}]]um \
            [grid [expr {$x + $half}]]um [grid $block_top]um
    }
    label $net c metal3
    port make $index
    if {$net eq "vdda"} {
        port use power
    } elseif {$net eq "vss"} {
        port use ground
    } else {
        port use signal
    }
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
claim_cells
select top cell
puts "duras_preamp: [box values] um"
writeall force
gds write duras_preamp

# Magic writes rppd without EXTBlock (111/0), which the kit's rules need.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python $extblock_script duras_preamp.gds duras_preamp_rppd_
quit -noprompt
