# ============================================================================
# duras_core.tcl    Placement and routing of the drawn DURAS core
# ============================================================================

# ----------------------------------------------------------------------------
# Blocks and their ports
# ----------------------------------------------------------------------------
# The latch inputs inp and inn carry the core nets outp and outn. Every
# other block port carries the core net of its own name.
#   instance  cell            ports
set blocks {
    Xpreamp   duras_preamp    {inp inn outp outn itail_p itail_n isp isn injp injn vdda vss}
    Xlatch    duras_latch     {inp inn clk clki latp latn vdda vss}
    Xsrlatch  duras_srlatch   {latp latn bit vdda vss}
    Xdetector duras_detector  {latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda vss}
}

set core_ports {inp inn clk itail_p itail_n isp isn injp injn idly
                dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda vss}

# Escapes out of the blocks, on each port's own metal
#   instance   port    side
set escapes {
    Xlatch     clk     left
    Xlatch     clki    right
    Xlatch     vdda    left
    Xlatch     vdda    right
    Xlatch     vss     left
    Xlatch     vss     right
    Xsrlatch   vdda    left
    Xsrlatch   vdda    right
    Xsrlatch   vss     left
    Xsrlatch   vss     right
    Xdetector  clki    left
    Xdetector  dly0    left
    Xdetector  dly1    left
    Xdetector  dly2    left
    Xdetector  dly3    left
    Xdetector  dly4    left
    Xdetector  dly5    left
    Xdetector  vdda    left
    Xdetector  vss     left
    Xdetector  idly    down
    Xdetector  slow    left
}

# ----------------------------------------------------------------------------
# Routing rules
# ----------------------------------------------------------------------------
#   name             value(um)
set wire_width       0.30
set supply_width     0.60
set rail_width       0.26
set via_size         0.20
set pad_size         0.40
set pitch            0.60
set block_gap        0.60
set core_margin      1.00
set pair_spread      1.80
set shield_offset    1.20
set step_inset       1.00
set output_balance   {latp 3.5 latn 0.0}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 {width ""}} {
    if {$width eq ""} {set width $::wire_width}
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width $::wire_width}
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# via stack with square pads
proc stack {x y from to} {
    set pad [expr {$::pad_size / 2.0}]
    set cut [expr {$::via_size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [list metal$level metal[expr {$level + 1}]] {
            rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        }
        rect via$level [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

proc metal_level {layer} {
    if {[regexp {^metal([1-5])$} $layer - level]} {
        return $level
    }
    # a label on a contact or a via lies on its lower metal
    if {[regexp {^via([1-4])$} $layer - level]} {
        return $level
    }
    return 1
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
    if {$name eq "vdda"} {
        port use power
    } elseif {$name eq "vss"} {
        port use ground
    } else {
        port use signal
    }
}

# ----------------------------------------------------------------------------
# Block views
# ----------------------------------------------------------------------------
# port rectangles from the rlabel lines of a block's .mag
proc read_ports {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$cell.mag is not in magscale 1 2"
    }
    set ports [dict create]
    foreach line [split $text \n] {
        if {[llength $line] == 8 && [lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1 x2 y2 - name
            if {![dict exists $ports $name]} {
                set scaled {}
                foreach value [list $x1 $y1 $x2 $y2] {
                    lappend scaled [expr {$value * 0.005}]
                }
                dict set ports $name [list $layer {*}$scaled]
            }
        }
    }
    return $ports
}

proc place_block {instance cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
    set ::origin($instance) [list $x $y]
    set ::bounds($instance) [box values]
    select clear
}

# port layer, centre and extent in core coordinates
proc port_of {instance port} {
    lassign $::origin($instance) ox oy
    lassign [dict get $::ports($instance) $port] layer x1 y1 x2 y2
    return [list $layer [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + ($y1 + $y2) / 2.0}] \
        [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

proc edge {instance side} {
    lassign $::bounds($instance) left bottom right top
    return [set $side]
}

# block extent at the origin
proc measure {cell} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    set extent [box values]
    delete
    select clear
    return $extent
}

# straight run from a port to just outside its block
proc escape {instance port side} {
    lassign [port_of $instance $port] layer x y
    set level [metal_level $layer]
    set width [expr {$level == 1 ? $::rail_width : $::wire_width}]
    set reach [expr {$::block_gap / 2.0}]
    switch $side {
        left  {set x_end [expr {[edge $instance left] - $reach}];  set y_end $y}
        right {set x_end [expr {[edge $instance right] + $reach}]; set y_end $y}
        down  {set x_end $x; set y_end [expr {[edge $instance bottom] - $reach}]}
    }
    if {$side in {left right}} {
        hwire metal$level $y $x $x_end $width
    } else {
        vwire metal$level $x $y $y_end $width
    }
    set ::exit($instance,$port) [list $level $x_end $y_end]
    set ::exit($instance,$port,$side) $::exit($instance,$port)
}

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
set extblock_script [file normalize layout/extblock.py]
file mkdir build/layout
cd build/layout

# Magic would load an earlier core and draw over it, so it goes first. Only
# the top cell is saved, because the blocks belong to their own scripts.
file delete -- {*}[glob -nocomplain duras_core.mag duras_core.gds]
drc off
load duras_core -force
cellname delete (UNNAMED)
snap internal

foreach {instance cell names} $blocks {
    set ports($instance) [read_ports $cell]
    foreach port $names {
        if {![dict exists $ports($instance) $port]} {
            error "$cell has no port $port"
        }
    }
    set extent($instance) [measure $cell]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The preamplifier sits at the bottom, the latch and the SR latch above it on
# the axis x = 0, and the detector right of that stack. The channel between
# preamplifier and latch carries outp, outn and the supplies, the channel
# between latch and SR latch the latp and latn tracks, and the column between
# the stack and the detector the supply spines, clki and the delay code.
proc extent_of {instance index} {
    return [lindex $::extent($instance) $index]
}

place_block Xpreamp duras_preamp 0.0 [expr {-[extent_of Xpreamp 1]}]
set preamp_top [edge Xpreamp top]

# low channel, from the bottom up: output turns, vdda, vss
set y_turn [expr {$preamp_top + $pitch}]
set y_vdda [expr {$y_turn + 2 * $pitch}]
set y_vss  [expr {$y_vdda + 2 * $pitch}]
set low_top [expr {$y_vss + $supply_width / 2.0 + $block_gap}]

# latp and latn run pair_spread apart, with a vss shield shield_offset
# beyond each. Without the shields clki coupled 0.12 fF more to latp than to
# latn. Just before the detector ports both tracks step toward each other by
# the same amount to meet them. The run over the detector needs free Metal3
# on these tracks, as its present layout has above the load array.
set detector_ports $ports(Xdetector)
foreach net {latp latn} {
    lassign [dict get $detector_ports $net] - x1 y1 x2 y2
    set det_x($net) [expr {($x1 + $x2) / 2.0}]
    set det_y($net) [expr {($y1 + $y2) / 2.0}]
}
set det_low_y [expr {min($det_y(latp), $det_y(latn))}]
set det_spread [expr {abs($det_y(latn) - $det_y(latp))}]
if {$det_spread < $pitch} {
    error "duras_detector latp and latn lie [format %.3f $det_spread] um apart, under the track pitch"
}
set pair_spread [expr {max($pair_spread, $det_spread)}]
set step [expr {($pair_spread - $det_spread) / 2.0}]

# The latch is raised until the detector clears the low channel.
set latch_height [expr {[extent_of Xlatch 3] - [extent_of Xlatch 1]}]
set det_below [expr {$det_low_y - [extent_of Xdetector 1]}]
set above_latch [expr {$block_gap + $wire_width / 2.0 + $shield_offset + $step}]
set latch_bottom $low_top
set port_low [expr {$latch_bottom + $latch_height + $above_latch}]
if {$port_low - $det_below < $low_top} {
    set latch_bottom [expr {$latch_bottom + $low_top - ($port_low - $det_below)}]
    set port_low [expr {$latch_bottom + $latch_height + $above_latch}]
}
place_block Xlatch duras_latch 0.0 [expr {$latch_bottom - [extent_of Xlatch 1]}]

# The lower track takes whichever detector port lies lower.
set track_low   [expr {$port_low - $step}]
set track_high  [expr {$track_low + $pair_spread}]
set shield_low  [expr {$track_low - $shield_offset}]
set shield_high [expr {$track_high + $shield_offset}]
if {$det_y(latp) < $det_y(latn)} {
    set track(latp) $track_low
    set track(latn) $track_high
    set port_y(latp) $port_low
    set port_y(latn) [expr {$port_low + $det_spread}]
} else {
    set track(latp) $track_high
    set track(latn) $track_low
    set port_y(latn) $port_low
    set port_y(latp) [expr {$port_low + $det_spread}]
}

set sr_bottom [expr {$shield_high + $wire_width / 2.0 + $block_gap}]
place_block Xsrlatch duras_srlatch 0.0 [expr {$sr_bottom - [extent_of Xsrlatch 1]}]

# Column between the stack and the detector, left to right, with its
# distance from the previous run. clki keeps clear of the delay code, which
# would otherwise add some 4 fF to it.
#   name   pitches
set column_list {
    vdda   2
    vss    2
    clki   2
    dly5   4
    dly4   1
    dly3   1
    dly2   1
    dly1   1
    dly0   1
    slow   2
}
set stack_right [expr {max([edge Xlatch right], [edge Xsrlatch right])}]
set x [expr {$stack_right + $block_gap}]
foreach {name pitches} $column_list {
    set x [expr {$x + $pitches * $pitch}]
    set column($name) $x
}
set detector_left [expr {$x + $block_gap}]
place_block Xdetector duras_detector [expr {$detector_left - [extent_of Xdetector 0]}] \
    [expr {$port_low - $det_low_y}]

# The vss bus under the preamplifier sets the left edge.
set x_bus       [expr {[edge Xpreamp right] + $core_margin}]
set y_bus       [expr {[edge Xpreamp bottom] - $core_margin}]
set core_left   [expr {min(-$x_bus, [edge Xlatch left] - $core_margin) - $supply_width / 2.0}]
set core_right  [expr {[edge Xdetector right] + $core_margin}]
set core_bottom [expr {$y_bus - $core_margin}]
set core_top    [expr {max([edge Xsrlatch top], [edge Xdetector top]) + $core_margin}]

# Runs that end on the core edge stop there, although a wire otherwise
# reaches half its width past its end points.
proc inside {value side {width ""}} {
    if {$width eq ""} {set width $::wire_width}
    set half [expr {$width / 2.0}]
    return [expr {$side in {left bottom} ? $value + $half : $value - $half}]
}

# ----------------------------------------------------------------------------
# Escapes
# ----------------------------------------------------------------------------
foreach {instance port side} $escapes {
    escape $instance $port $side
}

# ----------------------------------------------------------------------------
# Preamplifier outputs
# ----------------------------------------------------------------------------
# Mirror images: up from the preamplifier on Metal3, over to the latch input
# on Metal4 and up into it.
foreach {net latch_port} {outp inp outn inn} {
    lassign [port_of Xpreamp $net] - x_from y_from
    lassign [port_of Xlatch $latch_port] - x_to
    vwire metal3 $x_from $y_from $y_turn
    stack $x_from $y_turn 3 4
    hwire metal4 $y_turn $x_from $x_to $pad_size
    vwire metal4 $x_to $y_turn [expr {[edge Xlatch bottom] + 0.2}]
}

# ----------------------------------------------------------------------------
# Latch outputs
# ----------------------------------------------------------------------------
# Each riser from the latch and each drop from the SR latch ends on its own
# track, so both nets cross the lower shield once, the upper shield once and
# the other net once. Both tracks start left of the SR latch inputs, and the
# one whose detector port lies nearer the detector edge starts further left
# by the difference, so the two are equally long. latp then runs on by
# output_balance, because the detector's sensing stage leaves latn with
# some 0.3 fF more, which the latch reads as an offset.
set track_left [expr {[lindex [port_of Xsrlatch latp] 1] - $pitch}]
set far_port [expr {max($det_x(latp), $det_x(latn))}]
set x_step [expr {max(min([lindex [port_of Xdetector latp] 1], \
    [lindex [port_of Xdetector latn] 1]) - $step_inset, $detector_left - $block_gap / 2.0)}]
foreach net {latp latn} {
    lassign [port_of Xlatch $net] - x_riser
    lassign [port_of Xsrlatch $net] - x_drop
    vwire metal4 $x_riser [expr {[edge Xlatch top] - 0.2}] $track($net)
    stack $x_riser $track($net) 3 4
    vwire metal4 $x_drop [expr {[edge Xsrlatch bottom] + 0.2}] $track($net)
    stack $x_drop $track($net) 3 4
    set x_left [expr {$track_left - ($far_port - $det_x($net)) - [dict get $output_balance $net]}]
    hwire metal3 $track($net) $x_left $x_step
    vwire metal3 $x_step $track($net) $port_y($net)
    hwire metal3 $port_y($net) $x_step [lindex [port_of Xdetector $net] 1]
}
foreach y [list $shield_low $shield_high] {
    hwire metal3 $y $track_left [expr {$x_step - $pitch}]
}

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# clki leaves the latch on the right, drops to the detector input and rises
# to the top edge, crossing both tracks alike.
lassign $exit(Xlatch,clki) - x_start y_latch
lassign $exit(Xdetector,clki) - x_end y_detector
hwire metal3 $y_latch $x_start $column(clki)
stack $column(clki) $y_latch 3 4
hwire metal3 $y_detector $column(clki) $x_end
stack $column(clki) $y_detector 3 4
vwire metal4 $column(clki) $y_detector [inside $core_top top]
set top_port(clki) $column(clki)

lassign $exit(Xlatch,clk) - x_start y_clk
hwire metal3 $y_clk $x_start [inside $core_left left]

# ----------------------------------------------------------------------------
# Delay code and detector output
# ----------------------------------------------------------------------------
foreach bit {0 1 2 3 4 5} {
    lassign $exit(Xdetector,dly$bit) - x_end y
    hwire metal3 $y $column(dly$bit) $x_end
    stack $column(dly$bit) $y 3 4
    vwire metal4 $column(dly$bit) $y [inside $core_top top]
    set top_port(dly$bit) $column(dly$bit)
}

# idly drops on Metal3 past the preamplifier, which it must clear
lassign $exit(Xdetector,idly) - x y
if {$x < $x_bus + $pitch} {
    error "duras_detector idly lies above the preamplifier and its vss bus"
}
vwire metal3 $x $y [inside $core_bottom bottom]
set bottom_port(idly) $x

lassign $exit(Xdetector,slow) - x_end y
hwire metal3 $y $column(slow) $x_end
stack $column(slow) $y 3 4
vwire metal4 $column(slow) $y [inside $core_top top]
set top_port(slow) $column(slow)

lassign [port_of Xsrlatch bit] - x y
vwire metal4 $x $y [inside $core_top top]
set top_port(bit) $x

# ----------------------------------------------------------------------------
# Preamplifier inputs and bias pins
# ----------------------------------------------------------------------------
foreach net {inp inn itail_p itail_n isp isn injp injn vss} {
    lassign [port_of Xpreamp $net] - x y
    set width [expr {$net eq "vss" ? $supply_width : $wire_width}]
    vwire metal3 $x $y [inside $core_bottom bottom $width] $width
    set bottom_port($net) $x
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# The supplies are mirror images about the axis, so that outp, outn and the
# latch outputs see the same neighbours on both sides. Without the left half
# outn picked up 0.14 fF more from the vdda spine than outp.

# vss bus under the preamplifier and up both sides
lassign [port_of Xpreamp vss] - x_vss_pin
stack $x_vss_pin $y_bus 3 4
hwire metal4 $y_bus [expr {-$x_bus}] $x_bus $supply_width
hwire metal3 $y_vss [expr {-$x_bus}] $x_bus $supply_width
foreach sign {-1 1} {
    vwire metal4 [expr {$sign * $x_bus}] $y_bus $y_vss $supply_width
    stack [expr {$sign * $x_bus}] $y_vss 3 4
}

# vdda from the top of the preamplifier
lassign [port_of Xpreamp vdda] - x_vdda_pin y_vdda_pin
vwire metal3 $x_vdda_pin $y_vdda_pin $y_vdda $supply_width
hwire metal3 $y_vdda [expr {-$column(vdda)}] $column(vdda) $supply_width

# spines on both sides of the stack
foreach net {vdda vss} {
    foreach {sign side} {-1 left 1 right} {
        set x [expr {$sign * $column($net)}]
        stack $x [set y_$net] 3 4
        set instances [expr {$side eq "right" ? {Xlatch Xsrlatch Xdetector} : {Xlatch Xsrlatch}}]
        foreach instance $instances {
            lassign $exit($instance,$net,[expr {$instance eq "Xdetector" ? "left" : $side}]) level x_end y
            hwire metal$level $y $x_end $x $::rail_width
            stack $x $y $level 4
        }
        vwire metal4 $x [set y_$net] [inside $core_top top $supply_width] $supply_width
    }
}
foreach y [list $shield_low $shield_high] {
    stack $column(vss) $y 3 4
}
set top_port(vdda) $column(vdda)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set edge_depth 0.30
foreach net $core_ports {
    set index [expr {[lsearch $core_ports $net] + 1}]
    set half [expr {($net in {vdda vss} ? $supply_width : $wire_width) / 2.0}]
    if {[info exists bottom_port($net)]} {
        set x $bottom_port($net)
        label_port $net metal3 [expr {$x - $half}] $core_bottom [expr {$x + $half}] \
            [expr {$core_bottom + $edge_depth}] $index
    } elseif {[info exists top_port($net)]} {
        set x $top_port($net)
        label_port $net metal4 [expr {$x - $half}] [expr {$core_top - $edge_depth}] \
            [expr {$x + $half}] $core_top $index
    } elseif {$net eq "clk"} {
        label_port $net metal3 $core_left [expr {$y_clk - $half}] \
            [expr {$core_left + $edge_depth}] [expr {$y_clk + $half}] $index
    } else {
        error "core port $net has no place on the edge"
    }
}

# ----------------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------------
select top cell
puts [format "duras_core: %.2f x %.2f um" [expr {$core_right - $core_left}] [expr {$core_top - $core_bottom}]]
save duras_core
gds write duras_core

# Magic writes rppd without EXTBlock (111/0), which the kit's rules need.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python $extblock_script duras_core.gds duras_preamp_rppd_
quit -noprompt
