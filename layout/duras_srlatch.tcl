# ============================================================================
# duras_srlatch.tcl    Magic layout of the SR output latch
# ============================================================================

# ----------------------------------------------------------------------------
# Devices of the set half
# ----------------------------------------------------------------------------
# The reset half is the mirror image, with set, setb, latp and bit replaced
# by reset, resetb, latn and bitb. Each column holds an NMOS below the
# channel and a PMOS above it. Columns are listed from the axis outward, and
# drain names the side of the drain stripe.
#   column  row  type  w(um)  l(um)  drain  gate   source
set devices {
    keeper  n    nmos  0.3    0.13   inner  bitb   vss
    keeper  p    pmos  0.3    0.13   inner  bitb   vdda
    driver  n    nmos  1.0    0.13   outer  set    vss
    driver  p    pmos  3.0    0.13   inner  setb   vdda
    second  n    nmos  1.0    0.13   inner  set    vss
    second  p    pmos  0.3    0.13   inner  set    vdda
    input   n    nmos  2.0    0.20   inner  latp   vss
    input   p    pmos  1.0    0.13   inner  latp   vdda
}

# drains of the driver column, the only one whose two devices differ
array set driver_drain {
    set,n    bitb     reset,n    bit
    set,p    bit      reset,p    bitb
}

# ----------------------------------------------------------------------------
# Layout rules
# ----------------------------------------------------------------------------
#   name            value(um)
set column_pitch    1.30
set axis_column     0.80
set track_pitch     0.42
set channel_margin  0.15
set wire_half       0.10
set via_half        0.10
set wire_end        0.15
set wire_min        0.75

# The kit's generator puts the gate contact 0.22 um from the diffusion,
# which leaves a 0.3 um finger with metal1 and metal2 spacing errors. Every
# device gets 0.36 um, so the gate pads of a row stay in line.
set gate_offset     0.36

# channel tracks from the NMOS gate pads up
set track_slot(set)     0
set track_slot(reset)   0
set track_slot(bitb)    1
set track_slot(setb)    2
set track_slot(resetb)  2
set track_slot(bit)     3

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Magic would load and add to the cells of an earlier run, so they go first.
set script_folder [file normalize layout]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain duras_srlatch.mag duras_srlatch_*.mag duras_srlatch.gds]
load duras_srlatch
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
source $script_folder/geometry.tcl

# Metal2 stripe to a metal4 column. The metal3 pad runs along the stripe
# and away from the channel, because a square one would crowd the pad of the
# next column and the first track.
proc drain_stack {x y direction} {
    via via2 $x $y
    rect m3 [expr {$x - 0.1}] [expr {$y + $direction * 0.15}] [expr {$x + 0.1}] [expr {$y - $direction * 0.6}]
    via via3 $x $y
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------
# One generator cell for each type, width and length, contacted on the gate
# end only. The cell is measured once, so that instances can be placed by the
# centre of their diffusion.
array set cell_of {}
proc device_cell {type width length} {
    global cell_of gate_offset
    set key "$type/$width/$length"
    if {[info exists cell_of($key)]} {
        return $cell_of($key)
    }
    # the kit's generator, drawn into a cell named after this block so that
    # no other block's generator output in build/layout is overwritten
    set name "duras_srlatch_${type}_[expr {[array size cell_of] + 1}]"
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] [list \
        w $width l $length nf 1 m 1 botc 0 topc 1 conn_gates 1]]
    set parameters [sg13g2::sg13_lv_${type}_check $parameters]
    dict set parameters gate_to_polycont $gate_offset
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
    set center_y [expr {[lindex $bounds 3] - ($width / 2.0 + $gate_offset + 0.15)}]
    set cell_of($key) [list $name $center_x $center_y]
    return $cell_of($key)
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# A device is placed by the centre of its diffusion. direction is +1 for an
# NMOS, whose gate pad is on top, and -1 for a flipped PMOS. drain_side is
# +1 when the drain stripe lies right of the gate. The result is
# {drain_x source_x pad_x pad_y edge_y}, where edge_y is the diffusion edge
# on the gate side.
proc place_device {type width length x y direction drain_side} {
    global gate_offset
    lassign [device_cell $type $width $length] name center_x center_y
    set flip   [expr {$direction < 0}]
    set mirror [expr {$drain_side > 0}]
    set orientation [expr {$mirror ? ($flip ? "180" : "h") : ($flip ? "v" : "0")}]
    set parent_x [expr {$mirror ? $x + $center_x : $x - $center_x}]
    set parent_y [expr {$flip ? $y + $center_y : $y - $center_y}]
    box values 0 0 0 0
    getcell $name $orientation child 0 0 parent [snap $parent_x]um [snap $parent_y]um
    select clear

    set half_pitch [expr {($length + 0.38) / 2.0}]
    set drain_x  [expr {$x + $drain_side * $half_pitch}]
    set source_x [expr {$x - $drain_side * $half_pitch}]
    set edge_y   [expr {$y + $direction * $width / 2.0}]
    set pad_y    [expr {$edge_y + $direction * $gate_offset}]

    # A narrow finger has too little metal on its stripes, so each stripe
    # gets 0.75 um of metal1 and metal2 that grows away from the gate.
    foreach stripe [list $drain_x $source_x] {
        rect m1 [expr {$stripe - 0.13}] [expr {$edge_y - $direction * 0.07}] \
            [expr {$stripe + 0.13}] [expr {$edge_y - $direction * 0.80}]
        rect m2 [expr {$stripe - 0.10}] [expr {$edge_y - $direction * 0.135}] \
            [expr {$stripe + 0.10}] [expr {$edge_y - $direction * 0.885}]
    }
    return [list $drain_x $source_x $x $pad_y $edge_y]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set width_n 0.0
set width_p 0.0
foreach {column row type width length drain gate source} $devices {
    set width_$row [expr {max([set width_$row], $width)}]
}

set y_bottom     0.0
set y_tap_bottom 0.30
set y_pad_n      [expr {$y_tap_bottom + 0.18 + 0.60 + 0.18 + $width_n + $gate_offset}]
set y_edge_n     [expr {$y_pad_n - $gate_offset}]
proc slot_y {net} {
    global track_slot y_pad_n channel_margin track_pitch
    return [expr {$y_pad_n + $channel_margin + $track_slot($net) * $track_pitch}]
}
set y_pad_p      [expr {[slot_y bit] + $channel_margin}]
set y_edge_p     [expr {$y_pad_p + $gate_offset}]
set y_tap_nwell  [expr {$y_edge_p + $width_p + 0.18 + 0.45 + 0.18}]
set y_top        [expr {$y_tap_nwell + 0.18 + 0.31}]

# drain stacks sit at the gate end of the stripe, next to the channel
set y_stack_n    [expr {$y_edge_n - 0.28}]
set y_stack_p    [expr {$y_edge_p + 0.28}]

array set column_index {keeper 0 driver 1 second 2 input 3}
set input_column [expr {$axis_column + 3 * $column_pitch + 0.90}]
set edge         [expr {$input_column + 0.40}]

# Place both halves. Geometry of every device is kept by half, column and
# row: geometry(set,input,n) is {drain_x source_x pad_x pad_y edge_y}.
array set geometry {}
foreach {half sign} {set -1 reset 1} {
    foreach {column row type width length drain gate source} $devices {
        set x [expr {$sign * ($axis_column + $column_index($column) * $column_pitch)}]
        set inward [expr {-$sign}]
        set drain_side [expr {$drain eq "inner" ? $inward : -$inward}]
        # The input NMOS is longer, so it moves out to put both drains of
        # the inverter on one line.
        if {$column eq "input" && $row eq "n"} {
            set x [expr {$x - $drain_side * (0.20 - 0.13) / 2.0}]
        }
        if {$row eq "n"} {
            set y [expr {$y_edge_n - $width / 2.0}]
            set direction 1
        } else {
            set y [expr {$y_edge_p + $width / 2.0}]
            set direction -1
        }
        set geometry($half,$column,$row) \
            [place_device $type $width $length $x $y $direction $drain_side]
    }
}

proc drain_x {half column row} {
    global geometry
    return [lindex $geometry($half,$column,$row) 0]
}

proc pad_x {half column row} {
    global geometry
    return [lindex $geometry($half,$column,$row) 2]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
tap p [expr {-$edge}] $edge $y_tap_bottom
tap n [expr {-$edge}] $edge $y_tap_nwell
rect nwell [expr {-$edge - 0.31}] [expr {$y_edge_p - 0.31}] [expr {$edge + 0.31}] $y_top

foreach key [array names geometry] {
    lassign [split $key ,] half column row
    lassign $geometry($key) drain source pad_x pad_y edge_y
    if {$row eq "n"} {
        rect m1 [expr {$source - 0.13}] [expr {$edge_y - 0.07}] [expr {$source + 0.13}] $y_tap_bottom
    } else {
        rect m1 [expr {$source - 0.13}] [expr {$edge_y + 0.07}] [expr {$source + 0.13}] $y_tap_nwell
    }
}

# ----------------------------------------------------------------------------
# Channel wiring
# ----------------------------------------------------------------------------
# Gates on metal2 risers, tracks on metal3 and drains on metal4 columns.
# Only the driver column has two gate nets, so its NMOS riser ends at set and
# its PMOS riser starts at setb. Its drains sit on opposite sides of the
# column, because their metal4 columns overlap in height on the reset half.
array set track_points {}
proc add_point {net x} {
    global track_points
    lappend track_points($net) $x
}

foreach {half mid out} {set set setb reset reset resetb} {
    if {$half eq "set"} {
        set cross bitb
        set own   bit
    } else {
        set cross bit
        set own   bitb
    }

    # Full risers of the three inverters. Each riser keeps to the source
    # half of its pads, away from the drain column of the same inverter, to
    # keep the coupling from input to output low.
    foreach {column net} [list input "" second $mid keeper $cross] {
        set drain_side [expr {[drain_x $half $column p] > [pad_x $half $column p] ? 1 : -1}]
        set x [expr {[pad_x $half $column p] - $drain_side * 0.155}]
        set bottom [expr {$y_pad_n - 0.1}]
        set top    [expr {$y_pad_p + 0.1}]
        rect m2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top
        if {$net ne ""} {
            via via2 $x [slot_y $net]
            add_point $net $x
        }
    }

    # split riser of the driver column
    set x [pad_x $half driver n]
    rect m2 [expr {$x - 0.1}] [expr {$y_pad_n - 0.145}] [expr {$x + 0.1}] [expr {[slot_y $mid] + $wire_end}]
    rect m2 [expr {$x - 0.1}] [expr {[slot_y $out] - $wire_end}] [expr {$x + 0.1}] [expr {$y_pad_p + 0.145}]
    via via2 $x [slot_y $mid]
    via via2 $x [slot_y $out]
    add_point $mid $x
    add_point $out $x

    # drains of the inverters, NMOS to PMOS
    foreach {column net} [list input $mid second $out keeper $own] {
        set x [drain_x $half $column n]
        drain_stack $x $y_stack_n 1
        drain_stack $x $y_stack_p -1
        vwire m4 $x $y_stack_n $y_stack_p
        via via3 $x [slot_y $net]
        add_point $net $x
    }

    # drains of the driver column, each to its own track only
    set x [drain_x $half driver n]
    drain_stack $x $y_stack_n 1
    vwire m4 $x $y_stack_n [slot_y $driver_drain($half,n)]
    via via3 $x [slot_y $driver_drain($half,n)]
    add_point $driver_drain($half,n) $x
    set x [drain_x $half driver p]
    drain_stack $x $y_stack_p -1
    vwire m4 $x [slot_y $driver_drain($half,p)] $y_stack_p
    via via3 $x [slot_y $driver_drain($half,p)]
    add_point $driver_drain($half,p) $x
}

# The latch inputs leave the NMOS gate pads on metal2 and run down outer
# columns to the bottom edge, so they take no channel track beside set.
foreach {half net sign} {set latp -1 reset latn 1} {
    set x [expr {$sign * $input_column}]
    hwire m2 $y_pad_n [pad_x $half input p] $x
    stack $x $y_pad_n 2 4
    rect m4 [expr {$x - $wire_half}] $y_bottom [expr {$x + $wire_half}] [expr {$y_pad_n + $wire_end}]
}

# bit leaves on the axis through the top edge
via via3 0.0 [slot_y bit]
add_point bit 0.0
rect m4 -$wire_half [expr {[slot_y bit] - $wire_end}] $wire_half $y_top

foreach net [array names track_points] {
    set xs $track_points($net)
    hwire m3 [slot_y $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
label_port latp m4 [expr {-$input_column}] [expr {$y_bottom + 0.1}] 1
label_port latn m4 $input_column [expr {$y_bottom + 0.1}] 2
label_port bit  m4 0.0 [expr {$y_top - 0.1}] 3
label_port vdda m1 [expr {-$edge + 0.3}] $y_tap_nwell 4
label_port vss  m1 [expr {-$edge + 0.3}] $y_tap_bottom 5

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
select top cell
set bounds [select bbox]
puts "duras_srlatch size: [format %.2f [expr {([lindex $bounds 2] - [lindex $bounds 0])}]] x [format %.2f [expr {([lindex $bounds 3] - [lindex $bounds 1])}]] um"
drc check
drc catchup
puts "magic drc count: [drc list count total]"
cellname delete (UNNAMED)
writeall force
gds write duras_srlatch.gds
quit -noprompt
