# ============================================================================
# duras_latch.tcl    Magic layout of the StrongARM latch
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# Total width and fingers of one device, so a pair entry sizes each side.
# Fingers of the input pair must be even (two segments per device) and at
# least 1.9 um wide for the four tracks over the lower quad row. Other
# fingers need 1 um for two tracks.
set sizes {
    clock1_n   nmos   4.2  0.13  2
    clock1_p   pmos   8.4  0.13  2
    clock2_n   nmos  12.0  0.13  4
    clock2_p   pmos  24.0  0.13  4
    tail       nmos   8.0  0.13  4
    input      nmos   8.0  0.20  2
    cross_n    nmos  12.0  0.20  2
    cross_p    pmos   5.0  0.13  2
    reset      pmos   1.0  0.13  1
    reset_x    pmos   1.0  0.13  1
    equalizer  pmos   1.0  0.13  1
}

# ----------------------------------------------------------------------------
# Layout rules
# ----------------------------------------------------------------------------
set track_pitch   0.42
set segment_gap   0.30
set center_gap    0.40
set row_gap       0.50
set wire_half     0.10
set via_half      0.10
set wire_end      0.15
set wire_min      0.75

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Magic would load and add to the cells of an earlier run, so they go first.
set script_folder [file normalize layout]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain duras_latch.mag duras_latch_*.mag duras_latch.gds]
load duras_latch
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
source $script_folder/geometry.tcl

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
array set device {}
foreach {name type width length fingers} $sizes {
    set device($name) [list $type $width $length $fingers]
}

# One generator cell for each type, finger width, length and finger count.
# The gate is contacted on one end only, and the cell is measured once so
# that instances can be placed by the centre of their diffusion.
array set cell_of {}
proc device_cell {type finger_width length count} {
    global cell_of
    set key "$type/$finger_width/$length/$count"
    if {[info exists cell_of($key)]} {
        return $cell_of($key)
    }
    # the kit's generator, drawn into a cell named after this block so that
    # no other block's generator output in build/layout is overwritten
    set name "duras_latch_${type}_[expr {[array size cell_of] + 1}]"
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] [list \
        w $finger_width l $length nf $count m 1 botc 0 topc 1 conn_gates 1]]
    set parameters [sg13g2::sg13_lv_${type}_check $parameters]
    cellname create $name
    pushstack $name
    sg13g2::sg13_lv_${type}_draw $parameters
    property library sg13g2
    property gencell sg13_lv_$type
    property parameters $parameters
    popstack
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 0
    set bounds [select bbox]
    delete
    set center_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set center_y [expr {[lindex $bounds 3] - ($finger_width / 2.0 + 0.37)}]
    set cell_of($key) [list $name $center_x $center_y]
    return $cell_of($key)
}

proc finger_pitch {length} {
    return [expr {$length + 0.38}]
}

proc segment_span {count length} {
    return [expr {$count * [finger_pitch $length] + 0.30}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Every placed segment records its stripes and gate pads by net:
# stripes(ROW,NET) holds x positions, pads(ROW,NET) holds {x y direction},
# where direction points away from the device.
array set stripes {}
array set pads {}
array set row_info {}

# mirror is 1 when drain and source swap sides (the cell flipped in x)
proc place_segment {row type finger_width length count x y flip mirror drain source gate} {
    global stripes pads
    lassign [device_cell $type $finger_width $length $count] name center_x center_y
    set orientation [expr {$mirror ? ($flip ? "180" : "h") : ($flip ? "v" : "0")}]
    set parent_x [expr {$mirror ? $x + $center_x : $x - $center_x}]
    set parent_y [expr {$flip ? $y + $center_y : $y - $center_y}]
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent [snap $parent_x]um [snap $parent_y]um
    select clear

    set pitch [finger_pitch $length]
    set sign  [expr {$mirror ? -1 : 1}]
    for {set k 0} {$k <= $count} {incr k} {
        set stripe_x [expr {$x + $sign * ($k - $count / 2.0) * $pitch}]
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        lappend stripes($row,$net) $stripe_x
    }
    # a riser lands on the first gate, where the pad is no wider than a wire
    set pad_x [expr {$x + $sign * (0.5 - $count / 2.0) * $pitch}]
    set pad_y [expr {$flip ? $y - $finger_width / 2.0 - 0.22 : $y + $finger_width / 2.0 + 0.22}]
    lappend pads($row,$gate) [list $pad_x $pad_y [expr {$flip ? -1 : 1}]]
}

# A row is listed from the axis outward. Each item is
#   center NAME INNER DRAIN SOURCE GATE
#   pair   NAME INNER {LEFT_DRAIN LEFT_SOURCE LEFT_GATE} {RIGHT_DRAIN ...}
#   split  NAME INNER {LEFT_DRAIN ...} {RIGHT_DRAIN ...}
# where INNER (d or s) names the stripe of an odd segment that faces the
# axis. A pair gives each side the whole device, a split gives each side half
# of its fingers. A centre device with even fingers becomes a split. An
# optional last element widens the segment span, so that two rows align.
proc place_row {row y flip items} {
    global device segment_gap center_gap row_info
    set reach 0.0
    set width_min 100.0
    set width_max 0.0
    set first 1
    foreach item $items {
        lassign $item kind name inner
        lassign $device($name) type width length fingers
        set finger_width [expr {$width / double($fingers)}]
        if {$kind eq "center" && $fingers % 2 == 0} {
            lassign [lrange $item 3 5] drain source gate
            set nets [list $drain $source $gate]
            set item [list split $name $inner $nets $nets]
            set kind split
        }
        if {$kind eq "center"} {
            lassign [lrange $item 3 5] drain source gate
            place_segment $row $type $finger_width $length $fingers 0.0 $y $flip 0 \
                $drain $source $gate
            set reach [expr {[segment_span $fingers $length] / 2.0}]
        } else {
            lassign [lrange $item 3 5] left right span_min
            set count [expr {$kind eq "split" ? $fingers / 2 : $fingers}]
            if {$count < 1 || ($kind eq "split" && $fingers % 2 != 0)} {
                error "$name needs an even finger count"
            }
            set span [segment_span $count $length]
            if {$span_min ne ""} {
                set span [expr {max($span, $span_min)}]
            }
            set gap [expr {$first ? $center_gap / 2.0 : $segment_gap}]
            set x [expr {$reach + $gap + $span / 2.0}]
            # an odd segment on the left has its drain on the left unless
            # the drain faces the axis
            set left_mirror [expr {$count % 2 == 1 && $inner eq "d"}]
            lassign $left drain source gate
            place_segment $row $type $finger_width $length $count [expr {-$x}] $y $flip \
                $left_mirror $drain $source $gate
            lassign $right drain source gate
            place_segment $row $type $finger_width $length $count $x $y $flip \
                [expr {!$left_mirror}] $drain $source $gate
            set reach [expr {$x + $span / 2.0}]
        }
        set width_min [expr {min($width_min, $finger_width)}]
        set width_max [expr {max($width_max, $finger_width)}]
        set first 0
    }
    set row_info($row) [list $y $flip $reach $width_min $width_max]
}

# ----------------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------------
proc finger_width_of {name} {
    global device
    lassign $device($name) type width length fingers
    return [expr {$width / double($fingers)}]
}

# the plain end of a row reaches w/2 + 0.18
proc plain_reach {width} {
    return [expr {$width / 2.0 + 0.18}]
}

proc slot_y {row index} {
    global row_info track_pitch
    lassign $row_info($row) y flip reach width_min
    # via2 centres stay 0.145 inside the drain and source metal2
    set half [expr {($width_min - 0.36) / 2.0 + 0.045 - 0.145}]
    set count [expr {int(floor(2.0 * $half / $track_pitch + 1e-6)) + 1}]
    if {$index >= $count} {
        error "row $row has $count tracks, $index asked: widen its fingers"
    }
    set offset [expr {($index - ($count - 1) / 2.0) * $track_pitch}]
    return [expr {$flip ? $y - $offset : $y + $offset}]
}

set width_tail   [finger_width_of tail]
set width_input  [finger_width_of input]
set width_cross  [expr {max([finger_width_of cross_n], [finger_width_of cross_p])}]
set width_reset  [expr {max([finger_width_of reset], [finger_width_of reset_x], [finger_width_of equalizer])}]
set width_bufp   [expr {max([finger_width_of clock1_p], [finger_width_of clock2_p])}]
set width_bufn   [expr {max([finger_width_of clock1_n], [finger_width_of clock2_n])}]
set span_cross   [expr {max([segment_span [lindex $device(cross_n) 3] [lindex $device(cross_n) 2]], \
                            [segment_span [lindex $device(cross_p) 3] [lindex $device(cross_p) 2]])}]

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# The input pair is a cross-coupled quad: the mirror image of each inp
# segment is an inn segment, so xp and xn are routed as mirror images too.
set y_tap_bottom 0.30
set y_tail [expr {$y_tap_bottom + 0.18 + 0.60 + [plain_reach $width_tail]}]
place_row tail $y_tail 0 {
    {center tail s tail vss clki}
}
set y_pad_tail [expr {$y_tail + $width_tail / 2.0 + 0.22}]

set y_low [expr {$y_pad_tail + 0.15 + $row_gap + [plain_reach $width_input]}]
place_row quad_low $y_low 0 {
    {split input s {xn tail inn} {xp tail inp}}
}
set y_pad_low [expr {$y_low + $width_input / 2.0 + 0.22}]

set y_up [expr {$y_pad_low + $track_pitch + 0.15 + $row_gap + [plain_reach $width_input]}]
place_row quad_up $y_up 0 {
    {split input s {xp tail inp} {xn tail inn}}
}
set y_pad_up [expr {$y_up + $width_input / 2.0 + 0.22}]

set y_ncross [expr {$y_pad_up + 0.15 + $row_gap + [plain_reach $width_cross]}]
place_row ncross $y_ncross 0 [list \
    [list pair cross_n d {latp xp latn} {latn xn latp} $span_cross]]
set y_pad_ncross [expr {$y_ncross + $width_cross / 2.0 + 0.22}]

# the PMOS cross pair is flipped so both gate rows face one channel
set y_pad_pcross [expr {$y_pad_ncross + 3 * $track_pitch}]
set y_pcross [expr {$y_pad_pcross + $width_cross / 2.0 + 0.22}]
place_row pcross $y_pcross 1 [list \
    [list pair cross_p d {latp vdda latn} {latn vdda latp} $span_cross]]

set y_rail_vdda [expr {$y_pcross + [plain_reach $width_cross] + 0.35}]
set y_reset [expr {$y_rail_vdda + 0.35 + [plain_reach $width_reset]}]
place_row reset $y_reset 0 {
    {center equalizer s latp latn clki}
    {pair reset d {latp vdda clki} {latn vdda clki}}
    {pair reset_x s {xp vdda clki} {xn vdda clki}}
}
set y_pad_reset [expr {$y_reset + $width_reset / 2.0 + 0.22}]

set y_tap_nwell [expr {$y_pad_reset + 0.15 + 0.45}]
set y_bufp [expr {$y_tap_nwell + 0.18 + 0.45 + [plain_reach $width_bufp]}]
place_row bufp $y_bufp 0 {
    {center clock1_p s clkb vdda clk}
    {center clock2_p s clki vdda clkb}
}
set y_pad_bufp [expr {$y_bufp + $width_bufp / 2.0 + 0.22}]

set y_clkb     [expr {$y_pad_bufp + $track_pitch}]
set y_clk      [expr {$y_pad_bufp + 2 * $track_pitch}]
set y_pad_bufn [expr {$y_pad_bufp + 3 * $track_pitch}]
set y_bufn [expr {$y_pad_bufn + $width_bufn / 2.0 + 0.22}]
place_row bufn $y_bufn 1 {
    {center clock1_n s clkb vss clk}
    {center clock2_n s clki vss clkb}
}
set y_tap_top [expr {$y_bufn + [plain_reach $width_bufn] + 0.60 + 0.18}]

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------
set core 0.0
foreach row [array names row_info] {
    set core [expr {max($core, [lindex $row_info($row) 2])}]
}

# The tail columns keep 1.2 um from the bridge ends of the crossings, whose
# layers differ between the two nets of a pair. At 0.6 um the tail coupled
# more unequally to inp and inn, for 0.7 mV of offset at tt against 0.5 mV.
set x_near    0.30
set x_far     0.90
set x_latch   0.90
set x_tail    2.10
set x_inner   [expr {$core + 0.45}]
set x_input   [expr {$x_inner + $track_pitch}]
set x_clock   [expr {$x_input + $track_pitch}]
set x_vss     [expr {$x_clock + $track_pitch}]
set x_vdda    [expr {$core + 0.45}]
set x_edge    [expr {$x_vss + 0.45}]
set y_bottom  0.0
set y_top     [expr {$y_tap_top + 0.30}]

# ----------------------------------------------------------------------------
# Wiring helpers
# ----------------------------------------------------------------------------
proc on_side {side values} {
    set result {}
    foreach value $values {
        if {($side eq "left" && $value < 0) || ($side eq "right" && $value > 0) || $side eq "both"} {
            lappend result $value
        }
    }
    return $result
}

# metal3 track over a row: via2 on each stripe, via3 on each column
proc stub {row slot net side columns} {
    global stripes
    set y [slot_y $row $slot]
    set points [on_side $side $stripes($row,$net)]
    foreach x $points {
        via via2 $x $y
    }
    foreach x $columns {
        via via3 $x $y
    }
    set all [concat $points $columns]
    hwire m3 $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    return $y
}

# metal1 from each supply stripe to a rail or tap at y_rail
proc supply_stripes {row net y_rail} {
    global stripes row_info
    lassign $row_info($row) y flip reach width_min width_max
    foreach x $stripes($row,$net) {
        set end [expr {$y_rail > $y ? $y + $width_min / 2.0 - 0.07 : $y - $width_min / 2.0 + 0.07}]
        rect m1 [expr {$x - 0.13}] $end [expr {$x + 0.13}] $y_rail
    }
}

proc pad_points {row net side} {
    global pads
    set result {}
    foreach pad $pads($row,$net) {
        lassign $pad x y
        if {($side eq "left" && $x <= 0) || ($side eq "right" && $x >= 0) || $side eq "both"} {
            lappend result $pad
        }
    }
    return $result
}

# Metal2 riser from a gate pad to a metal3 track, with the via2 on the track.
# The riser grows away from the device only, because the pad already sits at
# the minimum space from the drain and source metal2.
proc gate_to_track {pad y_track} {
    global wire_min
    lassign $pad x y direction
    set inner [expr {$y - $direction * 0.145}]
    set outer [expr {$y_track + $direction * 0.15}]
    if {$direction * ($outer - $inner) < $wire_min} {
        set outer [expr {$inner + $direction * $wire_min}]
    }
    rect m2 [expr {$x - 0.1}] $inner [expr {$x + 0.1}] $outer
    via via2 $x $y_track
    return $x
}

# Two mirrored nets that swap sides. The first starts at +x_start on metal3,
# climbs to metal4 at +near and crosses at y_end; its twin starts at -x_start
# and crosses on metal3, so the two differ only in the layer of the short
# bridge. A net ending on metal5 climbs at far, and one ending on metal4 joins
# a column at x_end.
proc crossing {x_start y_start y_end near far x_end end_layer} {
    global wire_end wire_min wire_half

    # start stubs grow outward only, to keep clear of the other net's bridge
    set inner [expr {$near - $wire_end}]
    set outer [expr {max($x_start + $wire_end, $inner + $wire_min)}]
    rect m3 $inner [expr {$y_start - $wire_half}] $outer [expr {$y_start + $wire_half}]
    rect m3 [expr {-$inner}] [expr {$y_start - $wire_half}] [expr {-$outer}] [expr {$y_start + $wire_half}]
    via via3 $near $y_start
    vwire m4 $near $y_start $y_end
    rect m3 [expr {-$near - $wire_half}] [expr {min($y_start, $y_end) - $wire_half}] \
        [expr {-$near + $wire_half}] [expr {max($y_start, $y_end) + $wire_half}]
    if {$end_layer eq "m5"} {
        hwire m4 $y_end $near [expr {-$far}]
        via via4 [expr {-$far}] $y_end
        hwire m5 $y_end [expr {-$far}] [expr {-$x_end}]
        via via4 [expr {-$x_end}] $y_end
        hwire m3 $y_end [expr {-$near}] $far
        stack $far $y_end 3 5
        hwire m5 $y_end $far $x_end
        via via4 $x_end $y_end
    } else {
        hwire m4 $y_end $near [expr {-$x_end}]
        hwire m3 $y_end [expr {-$near}] $x_end
        via via3 $x_end $y_end
    }
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
tap p [expr {-$x_vss - 0.3}] [expr {$x_vss + 0.3}] $y_tap_bottom
tap p [expr {-$x_vss - 0.3}] [expr {$x_vss + 0.3}] $y_tap_top
supply_stripes tail vss $y_tap_bottom
supply_stripes bufn vss $y_tap_top
foreach x [list [expr {-$x_vss}] $x_vss] {
    stack $x $y_tap_bottom 1 4
    stack $x $y_tap_top 1 4
    vwire m4 $x $y_tap_bottom $y_tap_top
}

set nwell_bottom [expr {$y_pcross - $width_cross / 2.0 - 0.31}]
set nwell_top    [expr {$y_bufp + $width_bufp / 2.0 + 0.31}]
rect nwell [expr {-$x_vdda - 0.45}] $nwell_bottom [expr {$x_vdda + 0.45}] $nwell_top

# Side taps under the vss columns run up from the bottom tap to the NWell's
# lower edge, so that every part of the lower NMOS rows lies within the
# kit's 20 um of a substrate tie (LU.b): the top of the cross pair lies
# 20.35 um above the bottom tap and 2.5 um beside a side tap. They stop
# there because the core runs vdda out of the cell on Metal1 at the vdda
# rail; the top tap is near enough for the clock buffer's NMOS row.
foreach x [list [expr {-$x_vss}] $x_vss] {
    vtap p $x $y_tap_bottom $nwell_bottom
}
tap n [expr {-$x_vdda - 0.15}] [expr {$x_vdda + 0.15}] $y_tap_nwell
rect m1 [expr {-$x_vdda - 0.13}] [expr {$y_rail_vdda - 0.13}] \
    [expr {$x_vdda + 0.13}] [expr {$y_rail_vdda + 0.13}]
foreach x [list [expr {-$x_vdda}] $x_vdda] {
    rect m1 [expr {$x - 0.13}] [expr {$y_rail_vdda - 0.13}] [expr {$x + 0.13}] [expr {$y_tap_nwell + 0.13}]
}
supply_stripes pcross vdda $y_rail_vdda
supply_stripes reset vdda $y_rail_vdda
supply_stripes bufp vdda $y_tap_nwell

# ----------------------------------------------------------------------------
# Tail node
# ----------------------------------------------------------------------------
foreach x_column [list [expr {-$x_tail}] $x_tail] {
    set points {}
    foreach row {tail quad_low quad_up} {
        lappend points [stub $row 0 tail both [list [expr {-$x_tail}] $x_tail]]
    }
    vwire m4 $x_column [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

# ----------------------------------------------------------------------------
# Inner nodes xp and xn
# ----------------------------------------------------------------------------
# The lower quad row has each drain on the far side of the axis. The
# crossing stays two tracks above the tail track, because beside it the
# metal3 half of the bridge would load xn alone. The top tracks are no
# better, since they lie next to the input crossing.
set y_drain_low [slot_y quad_low 2]
set y_cross_low [slot_y quad_low 3]
set x_drain [lindex $stripes(quad_low,xp) 0]
via via2 $x_drain $y_drain_low
via via2 [expr {-$x_drain}] $y_drain_low
crossing $x_drain $y_drain_low $y_cross_low $x_near $x_far $x_inner m5

foreach {net side x_column} [list xp left [expr {-$x_inner}] xn right $x_inner] {
    set points [list $y_cross_low]
    lappend points [stub quad_up 1 $net $side [list $x_column]]
    lappend points [stub ncross 0 $net $side [list $x_column]]
    lappend points [stub reset 0 $net $side [list $x_column]]
    vwire m4 $x_column [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

# ----------------------------------------------------------------------------
# Latch outputs
# ----------------------------------------------------------------------------
# The gates of each inverter share a riser, and the outputs cross to the
# opposite risers in the channel between the two cross pairs.
set y_gate_low  [expr {$y_pad_ncross + $track_pitch}]
set y_gate_high [expr {$y_pad_ncross + 2 * $track_pitch}]
foreach net {latp latn} {
    set n_pad [lindex [pad_points ncross $net both] 0]
    set p_pad [lindex [pad_points pcross $net both] 0]
    rect m2 [expr {[lindex $n_pad 0] - 0.1}] [expr {[lindex $n_pad 1] - 0.145}] \
        [expr {[lindex $n_pad 0] + 0.1}] [expr {[lindex $p_pad 1] + 0.145}]
    via via2 [lindex $n_pad 0] $y_gate_low
}
set x_riser [lindex [lindex [pad_points ncross latp both] 0] 0]
crossing $x_riser $y_gate_low $y_gate_high $x_near $x_far $x_latch m4

foreach {net side column} [list latp left [expr {-$x_latch}] latn right $x_latch] {
    set points [list $y_gate_high]
    lappend points [stub ncross 1 $net $side [list $column]]
    lappend points [stub pcross 0 $net $side [list $column]]
    lappend points [stub reset 1 $net $side [list $column]]
    vwire m4 $column [tcl::mathfunc::min {*}$points] $y_top
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Both nets cross above the lower quad row, the same way as xp and xn.
set y_input_cross [expr {$y_pad_low + $track_pitch}]
foreach pad [concat [pad_points quad_low inp both] [pad_points quad_low inn both]] {
    gate_to_track $pad $y_pad_low
}
set x_pad [lindex [lindex [pad_points quad_low inp both] 0] 0]
crossing $x_pad $y_pad_low $y_input_cross $x_near $x_far $x_input m5

foreach {net column} [list inp [expr {-$x_input}] inn $x_input] {
    set xs [list $column]
    foreach pad [pad_points quad_up $net both] {
        lappend xs [gate_to_track $pad $y_pad_up]
    }
    via via3 $column $y_pad_up
    hwire m3 $y_pad_up [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    vwire m4 $column $y_bottom $y_pad_up
}

# ----------------------------------------------------------------------------
# Clock buffer
# ----------------------------------------------------------------------------
# clkb joins the drains of the first inverter to the gates of the second
# through a column on the axis. Both clock tracks lie between the two pad
# rows, and clk runs on to the left edge.
set clkb_points {}
lappend clkb_points [stub bufp 0 clkb both {0.0}]
lappend clkb_points [stub bufn 0 clkb both {0.0}]
set xs {0.0}
foreach pad [concat [pad_points bufp clkb both] [pad_points bufn clkb both]] {
    lappend xs [gate_to_track $pad $y_clkb]
}
via via3 0.0 $y_clkb
hwire m3 $y_clkb [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
vwire m4 0.0 [tcl::mathfunc::min {*}$clkb_points] [tcl::mathfunc::max {*}$clkb_points]

# clk spans the whole width, so that latp and latn columns cross it alike
set xs [list [expr {-$x_edge}] $x_edge]
foreach pad [concat [pad_points bufp clk both] [pad_points bufn clk both]] {
    lappend xs [gate_to_track $pad $y_clk]
}
hwire m3 $y_clk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]

# clki runs down both sides to the reset and tail gates
foreach side {left right} {
    set column [expr {$side eq "left" ? -$x_clock : $x_clock}]
    set points {}
    lappend points [stub bufn 0 clki $side [list $column]]
    lappend points [stub bufp 0 clki $side [list $column]]
    foreach {row y_track} [list reset $y_pad_reset tail $y_pad_tail] {
        set xs [list $column]
        foreach pad [pad_points $row clki $side] {
            lappend xs [gate_to_track $pad $y_track]
        }
        via via3 $column $y_track
        hwire m3 $y_track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        lappend points $y_track
    }
    vwire m4 $column [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}
set y_clki_out [slot_y bufn 0]
hwire m3 $y_clki_out $x_clock $x_edge

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set y_port_low [expr {$y_bottom + 0.1}]
set y_port_top [expr {$y_top - 0.1}]
label_port inp  m4 [expr {-$x_input}] $y_port_low 1
label_port inn  m4 $x_input $y_port_low 2
label_port clk  m3 [expr {-$x_edge}] $y_clk 3
label_port clki m3 $x_edge $y_clki_out 4
label_port latp m4 [expr {-$x_latch}] $y_port_top 5
label_port latn m4 $x_latch $y_port_top 6
label_port vdda m1 [expr {-$x_vdda}] $y_rail_vdda 7
label_port vss  m1 [expr {-$x_vss}] $y_tap_bottom 8

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
select top cell
set bounds [select bbox]
puts "duras_latch size: [format %.2f [expr {([lindex $bounds 2] - [lindex $bounds 0])}]] x [format %.2f [expr {([lindex $bounds 3] - [lindex $bounds 1])}]] um"
drc check
drc catchup
puts "magic drc count: [drc list count total]"
cellname delete (UNNAMED)
writeall force
gds write duras_latch.gds
quit -noprompt
