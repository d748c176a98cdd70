# ============================================================================
# duras_detector.tcl    Layout of the decision-time detector
# ============================================================================

# ----------------------------------------------------------------------------
# Sensing stage sizes
# ----------------------------------------------------------------------------
# Each sensing PMOS is drawn as two halves (the rows below) placed A B B A,
# and the two pull-down stacks mirror each other about the same axis, so
# latp and latn see the same devices and the same wiring.
#   name       kind  drain   gate  source  w(um)  l(um)  fingers
set sense_sizes {
    seen_p_p   pmos  done    latp  latn    1.5    0.13   1
    seen_n_p   pmos  done    latn  latp    1.5    0.13   1
    seen_p_n   nmos  done    latp  stack1  0.3    0.26   1
    seen_p_m   nmos  stack1  latn  vss     0.3    0.26   1
    seen_n_n   nmos  done    latn  stack2  0.3    0.26   1
    seen_n_m   nmos  stack2  latp  vss     0.3    0.26   1
    busy_p     pmos  busy    done  vdda    2      0.13   2
    busy_n     nmos  busy    done  vss     1      0.13   1
}

# rows of the sensing stage as {instance mirror device}, left to right
set sense_pmos {
    {seen_p_p_a 0 seen_p_p} {seen_n_p_a 0 seen_n_p} {seen_n_p_b 1 seen_n_p} {seen_p_p_b 1 seen_p_p}
}
set sense_nmos {
    {seen_p_m 0} {seen_p_n 0} {seen_n_n 1} {seen_n_m 1}
}
set sense_pitch 2.4

# ----------------------------------------------------------------------------
# Other device sizes
# ----------------------------------------------------------------------------
#   name              kind  drain           gate          source          w(um)  l(um)  fingers
set mos_sizes {
    ramp_p            pmos  ramp            clki          vdda            4      0.13   4
    ramp_n            nmos  ramp            clki          ramp_tail       2      0.13   2
    clock_p           pmos  clock           ramp          vdda            1.6    0.13   1
    clock_n           nmos  clock           ramp          vss             0.8    0.13   1
    sample_b_p        pmos  sample_b        clock         vdda            4.8    0.13   4
    sample_b_n        nmos  sample_b        clock         vss             0.6    0.13   1
    sample_p          pmos  sample          sample_b      vdda            1.0    0.13   2
    sample_n          nmos  sample          sample_b      vss             2.4    0.13   2
    sample_late_b_p   pmos  sample_late_b   sample        vdda            2.4    0.13   2
    sample_late_b_n   nmos  sample_late_b   sample        vss             1.2    0.13   1
    catch_up_p        pmos  catch_up        sample        vdda            1.2    0.13   1
    catch_p           pmos  caught_b        busy          catch_up        1.2    0.13   1
    catch_n           nmos  caught_b        sample_late_b catch_down      0.3    0.13   1
    catch_down_n      nmos  catch_down      busy          vss             0.3    0.13   1
    caught_p          pmos  caught          caught_b      vdda            0.6    0.13   1
    caught_n          nmos  caught          caught_b      vss             0.6    0.13   1
    catch_keep_up_p   pmos  catch_keep_up   caught        vdda            0.15   0.13   1
    catch_keep_p      pmos  caught_b        sample_late_b catch_keep_up   0.15   0.13   1
    catch_keep_n      nmos  caught_b        sample        catch_keep_down 0.15   0.13   1
    catch_keep_down_n nmos  catch_keep_down caught        vss             0.15   0.13   1
    caught_copy_p     pmos  caught_copy     caught_b      vdda            1.2    0.13   1
    caught_copy_n     nmos  caught_copy     caught_b      vss             0.6    0.13   1
    flag_in_up_p      pmos  flag_in_up      caught_copy   vdda            2.4    0.13   2
    flag_in_p         pmos  flag_b          sample_late_b flag_in_up      2.4    0.13   2
    flag_in_n         nmos  flag_b          sample        flag_in_down    0.6    0.13   1
    flag_in_down_n    nmos  flag_in_down    caught_copy   vss             0.6    0.13   1
    flag_p            pmos  flag            flag_b        vdda            1.2    0.13   1
    flag_n            nmos  flag            flag_b        vss             1.2    0.13   1
    flag_keep_up_p    pmos  flag_keep_up    flag          vdda            0.3    0.13   1
    flag_keep_p       pmos  flag_b          sample        flag_keep_up    0.3    0.13   1
    flag_keep_n       nmos  flag_b          sample_late_b flag_keep_down  0.3    0.13   1
    flag_keep_down_n  nmos  flag_keep_down  flag          vss             0.3    0.13   1
    pass_up_p         pmos  pass_up         flag          vdda            2.4    0.13   2
    pass_p            pmos  held_b          clki_d        pass_up         2.4    0.13   2
    pass_n            nmos  held_b          clki_b        pass_down       1.2    0.13   1
    pass_down_n       nmos  pass_down       flag          vss             1.2    0.13   1
    keep_up_p         pmos  keep_up         slow          vdda            0.3    0.13   1
    keep_p            pmos  held_b          clki_b        keep_up         0.3    0.13   1
    keep_n            nmos  held_b          clki_d        keep_down       0.3    0.13   1
    keep_down_n       nmos  keep_down       slow          vss             0.3    0.13   1
    slow_p            pmos  slow            held_b        vdda            2      0.13   2
    slow_n            nmos  slow            held_b        vss             1      0.13   1
    clki_b_p          pmos  clki_b          clki          vdda            0.6    0.13   1
    clki_b_n          nmos  clki_b          clki          vss             0.3    0.13   1
    clki_d_p          pmos  clki_d          clki_b        vdda            1.2    0.13   1
    clki_d_n          nmos  clki_d          clki_b        vss             0.6    0.13   1
}

# Select and tie inverters are 0.15 um per load unit, in fingers of at
# most 1.2 um.
foreach bit {0 1 2 3 4 5} {
    set units   [expr {1 << $bit}]
    set w       [expr {0.15 * $units}]
    set fingers [expr {max(1, $units / 8)}]
    lappend mos_sizes \
        select${bit}_p pmos select$bit dly$bit    vdda $w 0.13 $fingers \
        select${bit}_n nmos select$bit dly$bit    vss  $w 0.13 $fingers \
        tie${bit}_p    pmos tie$bit    select$bit vdda $w 0.13 $fingers \
        tie${bit}_n    nmos tie$bit    select$bit vss  $w 0.13 $fingers
}

# Starving mirror, 0.5 um fingers at one length
set starve_finger  0.5
set starve_length  0.5
set tail_fingers   95
set tail_rows      5

# Load units
# The schematic's unit of 1.15 x 1.14 um is the least area that rule MIM.f
# allows.
set unit_cap_w     1.15
set unit_cap_l     1.14
set port_marks     {}

# ----------------------------------------------------------------------------
# Load array
# ----------------------------------------------------------------------------
# One column of units per plate, two units wide and up to four high, under
# one TopMetal1 plate. Bit 0 sits next to the drivers. The column's switch
# and follower sit in the strip right under it, 0.3 and 0.15 um per unit,
# with the select and tie NMOS of the bit under its first column.
#   plate    bit  units
set columns {
    plate5d  5    8
    plate5c  5    8
    plate5b  5    8
    plate5a  5    8
    plate4b  4    8
    plate4a  4    8
    plate3   3    8
    plate2   2    4
    plate1   1    2
    plate0   0    1
}
foreach {plate bit units} $columns {
    lappend mos_sizes \
        follow_$plate pmos $plate tie$bit    up_$plate [expr {0.15 * $units}] 0.13 1 \
        switch_$plate pmos $plate select$bit vdda      [expr {0.3 * $units}]  0.13 2
}

# drivers right of the array, the ramp's nearest
set driver_pmos {ramp_p clock_p sample_b_p}
foreach bit {0 1 2 3 4 5} {
    lappend driver_pmos select${bit}_p tie${bit}_p
}
set driver_nmos {ramp_n clock_n sample_b_n}

# sampler left of the sensing stage: the slave's clock buffer, the last
# sample buffer, slave, flag latch, the later complement, catch latch with
# its copy and the busy inverter
set sampler_pmos {
    clki_b_p clki_d_p sample_p
    keep_up_p keep_p pass_up_p pass_p slow_p
    flag_keep_up_p flag_keep_p flag_in_up_p flag_in_p flag_p
    sample_late_b_p
    catch_keep_up_p catch_keep_p catch_up_p catch_p caught_p caught_copy_p
    busy_p
}
set sampler_nmos {
    clki_b_n clki_d_n sample_n
    keep_down_n keep_n pass_down_n pass_n slow_n
    flag_keep_down_n flag_keep_n flag_in_down_n flag_in_n flag_n
    sample_late_b_n
    catch_keep_down_n catch_keep_n catch_down_n catch_n caught_n caught_copy_n
    busy_n
}

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
set cap_pitch_x      1.75
set cap_pitch_y      1.74
set column_pitch     5.7
set bit_gap          4.0
set track_pitch      0.6
# done lies nearer latn than latp, because the PMOS stubs that reach latp
# cross it, and this evens its coupling to the two outputs. The core's latp
# track runs on to even their loads again.
set track_shift      {done 0.065}
set track_width      0.3
set pad              0.4
set column_gap       0.55
set link_margin      3.2
# the sampler's strips leave room for four links: vss, vdda, sample_b and clki
set sampler_margin   4.0
set strip_extension  17.0

# ============================================================================
# Drawing helpers
# ============================================================================
proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc micron {value} {
    return [expr {$value / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical wire of a given width between two heights
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Horizontal wire of a given width between two abscissae
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# One via with its two pads. Magic's via box is the cut with its least
# enclosure, so the pads carry the rest.
proc via {level x y} {
    square metal$level $x $y 0.3
    square metal[expr {$level + 1}] $x $y 0.3
    square via$level $x $y 0.2
}

# Via stack between two metal levels, with pads that meet the area rule on
# the levels in between.
proc stack {x y from to} {
    global pad
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            square metal$level $x $y $pad
        }
        via $level $x $y
    }
}

# Ports are labelled on the mirrored top cell, so here they are only noted.
proc label_port {name layer x y} {
    lappend ::port_marks [list $name $layer $x $y]
}

proc label_position {name} {
    findlabel $name
    set corner [box values]
    return [list [micron [lindex $corner 0]] [micron [lindex $corner 1]]]
}

# ----------------------------------------------------------------------------
# Device placement
# ----------------------------------------------------------------------------
# A device is placed with its left edge at x and its gate contacts at
# gate_y. Gates face up for "up" and down for "down". The result holds the contact abscissae
# from the first drain on, the diffusion centre and the gate contact.
# Shifts are applied to the returned values, never read back, because a
# label search can miss a recent move.
proc place_mos {name kind w l fingers x gate_y side mirror} {
    box values [internal $x] 0 [internal $x] 0
    set options [list w [expr {$w / $fingers}] l $l nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates [expr {$fingers > 1}]]
    if {$side eq "up"} {
        lappend options topc 1 botc 0
    } else {
        lappend options topc 0 botc 1
    }
    magic::gencell sg13g2::sg13_lv_$kind $name {*}$options
    if {$fingers == 1} {
        set first  [label_position $name/D]
        set second [label_position $name/S]
    } else {
        set first  [label_position $name/D0]
        set second [label_position $name/S1]
    }
    set gate [label_position $name/G]
    set shift [internal [expr {$gate_y - [lindex $gate 1]}]]
    select cell $name
    if {$shift > 0} {
        move n $shift
    } elseif {$shift < 0} {
        move s [expr {-$shift}]
    }
    select clear
    set shift [micron $shift]
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set contacts {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [expr {[lindex $first 0] + $i * $pitch}]
    }
    set gate_x [lindex $gate 0]

    # The generator's device is symmetric, so a mirrored device only swaps
    # the roles of its contacts, counting from the right.
    if {$mirror} {
        set gate_x [expr {[lindex $contacts 0] + [lindex $contacts end] - $gate_x}]
        set contacts [lreverse $contacts]
    }
    return [dict create contacts $contacts diffusion [expr {[lindex $first 1] + $shift}] \
        gate_x $gate_x gate_y $gate_y finger [expr {double($w) / $fingers}] side $side]
}

# ----------------------------------------------------------------------------
# Device terminals
# ----------------------------------------------------------------------------
# Drains join on a Metal2 bar across the diffusion, sources on a Metal1 bar
# beyond it, away from the gate. Every terminal that is not a rail ends in a
# stub that the channel picks up, on Metal2 below the channel and on Metal4
# above it, so that the stubs of the two rows never meet. Returns the stubs
# as {net x y side}.
proc wire_mos {device drain gate source rails} {
    global column_gap
    set contacts [dict get $device contacts]
    set centre   [dict get $device diffusion]
    set side     [dict get $device side]
    set dir      [expr {$side eq "up" ? 1 : -1}]
    set top      [expr {$side eq "up" ? 2 : 4}]
    set sign     [expr {[lindex $contacts end] > [lindex $contacts 0] ? 1 : -1}]
    set stubs    {}

    # drains
    set drain_y [expr {$centre - $dir * 0.12}]
    set drain_x {}
    for {set i 0} {$i < [llength $contacts]} {incr i 2} {
        set x [lindex $contacts $i]
        lappend drain_x $x
        via 1 $x $drain_y
    }
    set column [expr {[lindex $contacts end] + $sign * $column_gap}]
    hwire metal2 $drain_y [lindex $drain_x 0] $column 0.3
    foreach x $drain_x {
        hwire metal2 $drain_y [expr {$x - 0.145}] [expr {$x + 0.145}] 0.3
    }
    if {$top > 2} {
        stack $column $drain_y 2 $top
    }
    lappend stubs [list $drain $column $drain_y $side]

    # sources
    set source_y [expr {$centre - $dir * (max([dict get $device finger] / 2.0, 0.25) + 0.35)}]
    set source_x {}
    for {set i 1} {$i < [llength $contacts]} {incr i 2} {
        set x [lindex $contacts $i]
        lappend source_x $x
        vwire metal1 $x $centre $source_y 0.26
    }
    set low  [expr {[tcl::mathfunc::min {*}$source_x] - 0.13}]
    set high [expr {[tcl::mathfunc::max {*}$source_x] + 0.13}]
    hwire metal1 $source_y $low $high 0.3
    if {[dict exists $rails $source]} {
        rect metal1 $low $source_y $high [dict get $rails $source]
    } else {
        set column [expr {[lindex $contacts 0] - $sign * $column_gap}]
        hwire metal1 $source_y [expr {min($low, $column - 0.145)}] [expr {max($high, $column + 0.145)}] 0.3
        stack $column $source_y 1 $top
        lappend stubs [list $source $column $source_y $side]
    }

    # gate
    set gate_x [dict get $device gate_x]
    set gate_y [dict get $device gate_y]
    set via_y  [expr {$gate_y + $dir * 0.4}]
    vwire metal1 $gate_x $gate_y [expr {$gate_y + $dir * 0.545}] 0.3
    stack $gate_x $via_y 1 $top
    lappend stubs [list $gate $gate_x $via_y $side]
    return $stubs
}

# Lowest and highest abscissa that a placed device takes with its columns
proc device_span {device} {
    global column_gap pad
    set contacts [dict get $device contacts]
    set low  [tcl::mathfunc::min {*}$contacts]
    set high [tcl::mathfunc::max {*}$contacts]
    return [list [expr {$low - $column_gap - $pad / 2}] [expr {$high + $column_gap + $pad / 2}]]
}

# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------
# A strip is a PMOS row over a channel over an NMOS row, with vss below and
# vdda above. Each level of the order holds the Metal3 track of one net, or
# of several nets that keep apart along it, and the stubs of both rows land
# on their track with a single via. The stubs of nets with no track are
# returned for the caller to wire. A row entry is
# {name mirror device packed}, where device defaults to name and names the
# size table entry and a packed device of 1 moves left against the one
# before, {skip x}, which leaves the row empty up to x, or {space d}, which
# leaves d um empty. Extra {net x} pairs stretch a track to reach x. Returns
# the tracks, where each starts, the rail heights and the right edge.
proc build_strip {left bottom pmos_row nmos_row order sizes {extra {}}} {
    global track_pitch track_width track_shift
    set gate_n [expr {$bottom + 2.4}]
    set first_track [expr {$gate_n + 1.0}]
    set gate_p [expr {$first_track + ([llength $order] - 1) * $track_pitch + 1.0}]

    set placed {}
    set spans {}
    foreach row [list $nmos_row $pmos_row] side {up down} gate_y [list $gate_n $gate_p] {
        set cursor $left
        foreach entry $row {
            if {[lindex $entry 0] eq "skip"} {
                set cursor [expr {max($cursor, [lindex $entry 1])}]
                continue
            }
            if {[lindex $entry 0] eq "space"} {
                set cursor [expr {$cursor + [lindex $entry 1]}]
                continue
            }
            lassign $entry name mirror device_name packed
            if {$device_name eq ""} {
                set device_name $name
            }
            lassign [dict get $sizes $device_name] kind drain gate source w l fingers
            set device [place_mos $name $kind $w $l $fingers [expr {$cursor + 0.6}] $gate_y $side $mirror]
            lassign [device_span $device] low high
            if {$low < $cursor || ($packed eq "1" && $low > $cursor)} {
                select cell $name
                if {$low < $cursor} {
                    move e [internal [expr {$cursor - $low}]]
                } else {
                    move w [internal [expr {$low - $cursor}]]
                }
                select clear
                set moved [expr {$cursor - $low}]
                set contacts {}
                foreach x [dict get $device contacts] {
                    lappend contacts [expr {$x + $moved}]
                }
                dict set device contacts $contacts
                dict set device gate_x [expr {[dict get $device gate_x] + $moved}]
                lassign [device_span $device] low high
            }
            dict set placed $name [list $device $drain $gate $source]
            set cursor [expr {$high + 0.25}]
        }
        dict set spans $side $cursor
    }

    # rails
    set low_n 1e9
    set high_p -1e9
    dict for {name entry} $placed {
        lassign $entry device
        set centre [dict get $device diffusion]
        set reach [expr {max([dict get $device finger] / 2.0, 0.25) + 0.5}]
        if {[dict get $device side] eq "up"} {
            set low_n [expr {min($low_n, $centre - $reach)}]
        } else {
            set high_p [expr {max($high_p, $centre + $reach)}]
        }
    }
    set right [expr {max([dict get $spans up], [dict get $spans down])}]
    set vss_y  [expr {$low_n - 0.55}]
    set vdda_y [expr {$high_p + 0.55}]
    rails $left $right $vss_y $vdda_y
    rect nwell [expr {$left - 0.4}] [expr {$gate_p - 0.1}] [expr {$right + 0.4}] [expr {$vdda_y + 0.7}]
    set rails [dict create vss [expr {$vss_y + 0.3}] vdda [expr {$vdda_y - 0.3}]]

    # terminals and channel
    set stubs {}
    dict for {name entry} $placed {
        lassign $entry device drain gate source
        lappend stubs {*}[wire_mos $device $drain $gate $source $rails]
    }
    set tracks {}
    set spread {}
    set index 0
    foreach level $order {
        foreach net $level {
            set shift [expr {[dict exists $track_shift $net] ? [dict get $track_shift $net] : 0.0}]
            dict set tracks $net [expr {$first_track + $index * $track_pitch + $shift}]
        }
        incr index
    }
    set loose {}
    foreach stub $stubs {
        lassign $stub net x y side
        if {![dict exists $tracks $net]} {
            lappend loose $stub
            continue
        }
        set track_y [dict get $tracks $net]
        if {$side eq "up"} {
            vwire metal2 $x $y [expr {$track_y + 0.15}] $track_width
            via 2 $x $track_y
        } else {
            vwire metal4 $x $y [expr {$track_y - 0.15}] $track_width
            via 3 $x $track_y
        }
        dict lappend spread $net $x
    }
    foreach {net x} $extra {
        dict lappend spread $net $x
    }
    set starts {}
    set ends {}
    dict for {net xs} $spread {
        set start [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set end   [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        dict set starts $net $start
        dict set ends $net $end
        hwire metal3 [dict get $tracks $net] $start $end $track_width
    }

    # nets that share a level must keep apart along it
    foreach level $order {
        set extents {}
        foreach net $level {
            if {[dict exists $starts $net]} {
                lappend extents [list [dict get $starts $net] [dict get $ends $net] $net]
            }
        }
        set extents [lsort -real -index 0 $extents]
        for {set i 1} {$i < [llength $extents]} {incr i} {
            lassign [lindex $extents [expr {$i - 1}]] - previous_end previous_net
            lassign [lindex $extents $i] next_start - next_net
            if {$next_start - $previous_end < 0.3} {
                error "tracks $previous_net and $next_net share a level and meet"
            }
        }
    }
    return [dict create tracks $tracks starts $starts ends $ends vss $vss_y vdda $vdda_y left $left \
        right $right loose $loose placed $placed]
}

# Series devices whose shared node has no track sit side by side, the drain
# column of one next to the source column of the other, and a short bar on
# the row's stub metal joins the two beyond the diffusion.
proc join_stubs {stubs} {
    set nets {}
    foreach stub $stubs {
        lassign $stub net x y side
        dict lappend nets $net [list $x $y $side]
    }
    dict for {net points} $nets {
        if {[llength $points] != 2} {
            error "$net has [llength $points] stubs and no track"
        }
        lassign [lsort -real -index 0 $points] first second
        lassign $first x1 y1 side
        lassign $second x2 y2 other
        if {$side ne $other || $x2 - $x1 > 0.7} {
            error "the stubs of $net are not neighbours in one row"
        }
        if {$side eq "up"} {
            set layer metal2
            set y [expr {min($y1, $y2)}]
        } else {
            set layer metal4
            set y [expr {max($y1, $y2)}]
        }
        foreach x [list $x1 $x2] from [list $y1 $y2] {
            vwire $layer $x [expr {min($from, $y) - 0.15}] [expr {max($from, $y) + 0.15}] 0.3
        }
        hwire $layer $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.3
    }
}

# Metal1 rails with substrate and well ties, 0.6 um wide, centred on the
# given heights
proc rails {left right vss_y vdda_y} {
    rect metal1 $left [expr {$vss_y - 0.3}] $right [expr {$vss_y + 0.3}]
    rect psd    $left [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.2}]
    rect psc    [expr {$left + 0.2}] [expr {$vss_y - 0.08}] [expr {$right - 0.2}] [expr {$vss_y + 0.08}]
    rect metal1 $left [expr {$vdda_y - 0.3}] $right [expr {$vdda_y + 0.3}]
    rect nsd    $left [expr {$vdda_y - 0.2}] $right [expr {$vdda_y + 0.2}]
    rect nsc    [expr {$left + 0.2}] [expr {$vdda_y - 0.08}] [expr {$right - 0.2}] [expr {$vdda_y + 0.08}]
}

# ============================================================================
# Load unit
# ============================================================================
# One capacitor with its own Metal5 surround and TopMetal1 cover. The
# generator's top contact on a minimum capacitor is too small to hold a
# TopVia1 cut, so the contact is painted over the whole capacitor.
proc build_unit {} {
    global unit_cap_w unit_cap_l

    load duras_detector_unit
    select top cell
    edit
    set half_w [expr {$unit_cap_w / 2.0}]
    set half_l [expr {$unit_cap_l / 2.0}]
    set x [expr {$half_w + 0.6}]
    set y [expr {$half_l + 0.6}]
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim load w $unit_cap_w l $unit_cap_l wmin $unit_cap_l lmin $unit_cap_l
    rect mimcc [expr {$x - $half_w}] [expr {$y - $half_l}] [expr {$x + $half_w}] [expr {$y + $half_l}]
    rect metal6 [expr {$x - $half_w - 0.25}] [expr {$y - $half_l - 0.25}] \
        [expr {$x + $half_w + 0.25}] [expr {$y + $half_l + 0.25}]
    rect metal5 0 0 [expr {2 * $x}] [expr {2 * $y}]
    property FIXED_BBOX [list 0 0 [internal [expr {2 * $x}]] [internal [expr {2 * $y}]]]
    load duras_detector_body
}

# ============================================================================
# Load array
# ============================================================================
# Units of each column fill two places a row from the bottom row up, on one
# Metal5 sheet that is the ramp. A lone unit takes the place furthest from
# the next bit's column. Returns, for each plate, the abscissa of
# its TopVia1 and the extent of its units.
proc build_array {centres cap_y0} {
    global columns cap_pitch_x cap_pitch_y unit_cap_w unit_cap_l

    set half_w [expr {$unit_cap_w / 2.0}]
    set half_l [expr {$unit_cap_l / 2.0}]
    set plates {}
    set index 0
    foreach {plate bit units} $columns {
        set centre [lindex $centres $index]
        set low  1e9
        set high -1e9
        set top  -1e9
        for {set unit 0} {$unit < $units} {incr unit} {
            set x [expr {$centre + ($unit % 2 - 0.5) * $cap_pitch_x}]
            if {$units == 1} {
                set x [expr {$centre + 0.5 * $cap_pitch_x}]
            }
            set y [expr {$cap_y0 + ($unit / 2) * $cap_pitch_y}]
            set corner_x [internal [expr {$x - $half_w - 0.6}]]
            set corner_y [internal [expr {$y - $half_l - 0.6}]]
            box values $corner_x $corner_y $corner_x $corner_y
            getcell duras_detector_unit
            set low  [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            set top  [expr {max($top, $y)}]
        }
        dict set plates $plate [list [expr {($low + $high) / 2.0}] \
            [expr {$low - $half_w - 0.25}] [expr {$high + $half_w + 0.25}] [expr {$top + $half_l + 0.25}]]
        incr index
    }
    return $plates
}

# ============================================================================
# Starving mirror
# ============================================================================
# Rows of tail fingers under the diode finger, right edge at x. Gates leave
# on Metal2 to the idly column on the far left, sources on Metal1 to the vss
# column, drains on Metal2 to the ramp_tail column on the right. Returns the
# two Metal3 columns and the vss column.
proc build_starve {right bottom} {
    global starve_finger starve_length tail_fingers tail_rows
    set per_row [expr {$tail_fingers / $tail_rows}]
    set pitch   [expr {$starve_length + 0.38}]
    set width   [expr {$per_row * $pitch + 0.6}]
    set left    [expr {$right - $width - 0.6}]
    set tail_x  $right
    set vss_x   [expr {$left - 0.6}]
    set idly_x  [expr {$left - 1.4}]
    set row_pitch 2.4

    for {set row 0} {$row <= $tail_rows} {incr row} {
        set gate_y [expr {$bottom + 1.5 + $row * $row_pitch}]
        if {$row < $tail_rows} {
            set name tail_$row
            set fingers $per_row
        } else {
            set name diode
            set fingers 1
        }
        set device [place_mos $name nmos [expr {$starve_finger * $fingers}] $starve_length $fingers \
            $left $gate_y up 0]
        set contacts [dict get $device contacts]
        set centre   [dict get $device diffusion]

        # drains
        set drain_y [expr {$centre - 0.12}]
        for {set i 0} {$i < [llength $contacts]} {incr i 2} {
            via 1 [lindex $contacts $i] $drain_y
        }
        if {$name eq "diode"} {
            vwire metal2 [lindex $contacts 0] [expr {$drain_y - 0.145}] [expr {$gate_y + 0.55}] 0.3
        } else {
            hwire metal2 $drain_y [expr {[lindex $contacts 0] - 0.145}] [expr {$tail_x + 0.2}] 0.3
            stack $tail_x $drain_y 2 3
        }

        # sources
        set source_y [expr {$centre - $starve_finger / 2.0 - 0.35}]
        for {set i 1} {$i < [llength $contacts]} {incr i 2} {
            vwire metal1 [lindex $contacts $i] $centre $source_y 0.26
        }
        hwire metal1 $source_y [expr {$vss_x - 0.15}] [expr {[lindex $contacts end-[expr {$fingers % 2 == 0}]] + 0.13}] 0.3

        # gates
        set gate_x [dict get $device gate_x]
        vwire metal1 $gate_x $gate_y [expr {$gate_y + 0.545}] 0.3
        via 1 $gate_x [expr {$gate_y + 0.4}]
        hwire metal2 [expr {$gate_y + 0.4}] [expr {$idly_x - 0.15}] [expr {$gate_x + 0.145}] 0.3
        if {$name eq "diode"} {
            hwire metal2 [expr {$gate_y + 0.4}] [lindex $contacts 0] $gate_x 0.3
        }
        via 2 $idly_x [expr {$gate_y + 0.4}]
        set top_y [expr {$gate_y + 0.4}]
    }
    vwire metal3 $idly_x [expr {$bottom + 1.5 + 0.2}] [expr {$top_y + 0.15}] 0.3
    vwire metal3 $tail_x [expr {$bottom}] [expr {$top_y - $row_pitch}] 0.3
    vwire metal1 $vss_x [expr {$bottom - 0.3}] [expr {$top_y}] 0.3
    return [dict create idly $idly_x tail $tail_x vss $vss_x left [expr {$idly_x - 0.5}]]
}

# ============================================================================
# Top cell
# ============================================================================
# Every output goes to build/layout, and an earlier run's cells must not be
# read back in.
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain duras_detector*.mag duras_detector*.gds] {
    file delete $stale
}

load duras_detector_body
cellname delete (UNNAMED)
select top cell
edit
units internal
snap internal
build_unit
load duras_detector_body
select top cell
edit

# ----------------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------------
set sizes {}
foreach {name kind drain gate source w l fingers} [concat $mos_sizes $sense_sizes] {
    dict set sizes $name [list $kind $drain $gate $source $w $l $fingers]
}

# ----------------------------------------------------------------------------
# Driver strip
# ----------------------------------------------------------------------------
# The columns' switches and followers come first in the PMOS row, under
# the array. A gap after them holds the links to the sensing strip and the
# ramp's way up to the sheet, and the drivers follow, the ramp first.
set left         0.0
set columns_left [expr {$left + $link_margin}]

# Columns of different bits stand further apart, because two plates couple
# to the ramp through each other only while one of them is selected.
set starts   {}
set centres  {}
set pmos_row {}
set start    $columns_left
set previous ""
foreach {plate bit units} $columns {
    if {$previous ne "" && $bit != $previous} {
        set start [expr {$start + $bit_gap}]
    }
    lappend starts $start
    lappend centres [expr {$start + $column_pitch / 2.0}]
    lappend pmos_row [list skip [expr {$start + 0.1}]] [list follow_$plate 0] [list switch_$plate 0]
    set start [expr {$start + $column_pitch}]
    set previous $bit
}
set gap          $start
set ramp_x       [expr {$gap + 0.6}]
set sampler_left [expr {$gap + 1.6}]
set vss_x        [expr {$sampler_left + 0.6}]
set vdda_x       [expr {$sampler_left + 1.4}]
set sample_b_x   [expr {$sampler_left + 2.2}]
set clki_x       [expr {$sampler_left + 3.0}]
lappend pmos_row [list skip [expr {$sampler_left + $sampler_margin}]]
foreach name $driver_pmos {
    lappend pmos_row [list $name 0]
}

# The sampler needs more room than the drivers, so the strips run on past
# the last driver.
lappend pmos_row [list space $strip_extension]

# select and tie NMOS under the columns
set nmos_row {}
foreach {plate bit units} $columns start $starts {
    if {![info exists first_column($bit)]} {
        set first_column($bit) $start
        lappend nmos_row [list skip [expr {$start + 0.1}]] [list select${bit}_n 0] [list tie${bit}_n 0]
    }
}
lappend nmos_row [list skip [expr {$sampler_left + $sampler_margin}]]
foreach name $driver_nmos {
    lappend nmos_row [list $name 0]
}

# sample now has no device in this strip, and its empty level keeps the
# other tracks where they were.
set driver_order {ramp_tail sample_b clki ramp clock sample}
foreach bit {0 1 2 3 4 5} {
    lappend driver_order dly$bit select$bit tie$bit
}
set extra [list ramp $ramp_x sample_b $sample_b_x clki $clki_x]
set driver [build_strip $left 0 $pmos_row $nmos_row $driver_order $sizes $extra]
set driver_tracks [dict get $driver tracks]
set driver_vss    [dict get $driver vss]
set driver_vdda   [dict get $driver vdda]

# ----------------------------------------------------------------------------
# Load array
# ----------------------------------------------------------------------------
# Each plate drops through TopVia1 to a Metal4 bar over its switch and
# follower. Followers reach the sheet through their own Metal5 tabs, which
# keep 0.81 um from the capacitors (MIM.i).
set plate_y     [expr {$driver_vdda + 1.0}]
set cap_bottom  [expr {$plate_y + 1.7}]
set cap_y0      [expr {$cap_bottom + $unit_cap_l / 2.0}]
set tab_y       [expr {$cap_bottom - 1.0}]
set sheet_low   [expr {$cap_bottom - 0.6}]
set sheet_high  [expr {$cap_y0 + 3 * $cap_pitch_y + $unit_cap_l / 2.0 + 0.6}]
set sheet_left  [expr {$columns_left + 0.1}]
set plates [build_array $centres $cap_y0]
rect metal5 $sheet_left $sheet_low [expr {$ramp_x + 0.4}] $sheet_high

set drops {}
foreach stub [dict get $driver loose] {
    lassign $stub net x y
    dict lappend drops $net [list $x $y]
}
foreach {plate bit units} $columns {
    lassign [dict get $plates $plate] via_x low high top
    set bar_low  $via_x
    set bar_high $via_x
    foreach drop [dict get $drops $plate] {
        lassign $drop x y
        vwire metal4 $x [expr {$y - 0.15}] [expr {$plate_y + 0.15}] 0.3
        set bar_low  [expr {min($bar_low, $x)}]
        set bar_high [expr {max($bar_high, $x)}]
    }
    hwire metal4 $plate_y [expr {$bar_low - 0.15}] [expr {$bar_high + 0.15}] 0.3
    via 4 $via_x $plate_y
    square via5 $via_x $plate_y 0.62
    rect metal6 $low [expr {$plate_y - 0.8}] $high $top
    foreach drop [dict get $drops up_$plate] {
        lassign $drop x y
        vwire metal4 $x [expr {$y - 0.15}] [expr {$tab_y + 0.15}] 0.3
        via 4 $x $tab_y
        rect metal5 [expr {$x - 0.3}] [expr {$tab_y - 0.3}] [expr {$x + 0.3}] [expr {$sheet_low + 0.1}]
    }
}

# ramp track up to the sheet
via 3 $ramp_x [dict get $driver_tracks ramp]
vwire metal4 $ramp_x [expr {[dict get $driver_tracks ramp] - 0.15}] [expr {$cap_y0 + 0.15}] 0.3
via 4 $ramp_x $cap_y0

# ----------------------------------------------------------------------------
# Starving mirror, under the strip
# ----------------------------------------------------------------------------
# The tail column rises straight into the ramp_tail track, the lowest one,
# so that it meets no stub coming down from the PMOS row.
set ramp_n_x   [lindex [dict get [lindex [dict get [dict get $driver placed] ramp_n] 0] contacts] end]
set starve_top [expr {$driver_vss - 1.1}]
set starve [build_starve [expr {$ramp_n_x + 1.0}] [expr {$starve_top - 14.5}]]
set tail_x [dict get $starve tail]
vwire metal3 $tail_x [expr {$starve_top - 3.0}] [expr {[dict get $driver_tracks ramp_tail] + 0.15}] 0.3
hwire metal3 [dict get $driver_tracks ramp_tail] [expr {$tail_x - 0.15}] [expr {[dict get $driver starts ramp_tail] + 0.3}] 0.3
vwire metal1 [dict get $starve vss] [expr {$starve_top - 1.0}] $driver_vss 0.3

# ----------------------------------------------------------------------------
# Sampler and sensing strip, beside the array
# ----------------------------------------------------------------------------
# The sensing stage ends the strip at the block's edge, where latp and latn
# enter, so the latch outputs reach it without crossing the block. Both
# sensing rows share one axis, and each latch output's track lies between
# it and its own stack. The sensing tracks lie at the top of the channel,
# because the long stubs of the 3 um PMOS coupled latp to latn when they ran
# down to the bottom, and done runs between them. Both tracks start at the
# sensing stage's first column, so that they run equally far beside done.
set port_x      [expr {[dict get $driver right] - 0.3}]
set sense_right [expr {$port_x - 0.6}]
set sense_left  [expr {$sense_right - 4 * $sense_pitch}]
foreach row {pmos nmos} {
    set entries [list [list skip [expr {$sampler_left + $sampler_margin}]]]
    foreach name [set sampler_$row] {
        lappend entries [list $name 0 "" 1]
    }
    set index 0
    foreach entry [set sense_$row] {
        lappend entries [list skip [expr {$sense_left + $index * $sense_pitch}]] $entry
        incr index
    }
    set ${row}_row $entries
}

# slow stays alone on the lowest level, which the core's route continues to
# the block's edge. sample_b, clki, clki_b and clki_d end at the slave,
# and caught, caught_b, caught_copy and busy start past the flag latch's
# first devices, so each of the first shares a level with one of the
# others and the channel keeps its height.
set sampler_order {
    slow sample flag {clki_b caught_b} held_b {sample_b caught} {clki_d caught_copy} flag_b
    sample_late_b {clki busy} stack1 latp done latn stack2
}
set sampler_bottom [expr {$driver_vdda + 1.4}]
set sampler [build_strip $sampler_left $sampler_bottom $pmos_row $nmos_row $sampler_order $sizes \
    [list latp $port_x latn $port_x latp $sense_left latn $sense_left sample_b $sample_b_x \
        clki $clki_x]]
set sampler_tracks [dict get $sampler tracks]
join_stubs [dict get $sampler loose]

# The sensing devices must stand where the skips put them.
foreach name {seen_p_m seen_p_p_a} {
    set device [lindex [dict get [dict get $sampler placed] $name] 0]
    if {[lindex [device_span $device] 0] > $sense_left + 0.32} {
        error "the sampler reaches into the sensing stage, so strip_extension must grow"
    }
}

# links between the strips
via 3 $sample_b_x [dict get $driver_tracks sample_b]
via 3 $sample_b_x [dict get $sampler_tracks sample_b]
vwire metal4 $sample_b_x [expr {[dict get $driver_tracks sample_b] - 0.15}] \
    [expr {[dict get $sampler_tracks sample_b] + 0.15}] 0.3
via 3 $clki_x [dict get $driver_tracks clki]
via 3 $clki_x [dict get $sampler_tracks clki]
vwire metal4 $clki_x [expr {[dict get $driver_tracks clki] - 0.15}] \
    [expr {[dict get $sampler_tracks clki] + 0.15}] 0.3
foreach net {vss vdda} {
    set x [set ${net}_x]
    stack $x [dict get $driver $net] 1 4
    stack $x [dict get $sampler $net] 1 4
    vwire metal4 $x [dict get $driver $net] [dict get $sampler $net] 0.3
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every port but idly sits at the right end of its track or rail, the edge
# that faces the latch once the block is mirrored.
set right [dict get $driver right]
label_port vdda  metal1 [expr {$right - 0.5}] $driver_vdda
label_port vss   metal1 [expr {$right - 0.5}] $driver_vss
label_port clki  metal3 [expr {[dict get $driver ends clki] - 0.15}] [dict get $driver_tracks clki]
label_port idly  metal3 [dict get $starve idly] [expr {$starve_top - 12.0}]
foreach bit {0 1 2 3 4 5} {
    label_port dly$bit metal3 [expr {[dict get $driver ends dly$bit] - 0.15}] [dict get $driver_tracks dly$bit]
}
label_port latp  metal3 $port_x [dict get $sampler_tracks latp]
label_port latn  metal3 $port_x [dict get $sampler_tracks latn]
label_port slow  metal3 [expr {[dict get $sampler ends slow] - 0.15}] [dict get $sampler_tracks slow]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
# Generated devices take the block's prefix, so they can share the folder
# with the other blocks.
foreach cell [cellname list allcells] {
    if {[string match sg13_lv_* $cell] || [string match cap_cmim_* $cell]} {
        cellname rename $cell duras_detector_$cell
    }
}
writeall force

# The top cell holds the drawn body mirrored, so that the ports face the
# latch on the left, and labels each port on a patch of its own metal.
# Magic's sideways leaves generated devices unturned in a selection of many,
# so the body is turned as one instance.
load duras_detector
cellname delete (UNNAMED)
select top cell
edit
box values 0 0 0 0
getcell duras_detector_body child 0 0 parent 0 0
identify body
sideways
lassign [box values] low - high
select clear
foreach mark $port_marks {
    lassign $mark name layer x y
    set x [micron [expr {$low + $high - [internal $x]}]]
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] \
        [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    paint $layer
    label $name c $layer
    port make
}
select top cell
puts "detector bbox [box values]"
writeall force
gds write duras_detector.gds
quit -noprompt
