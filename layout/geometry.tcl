# ============================================================================
# geometry.tcl    Wire, via, tap and port helpers of the block scripts
# ============================================================================

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2} {
    global wire_half wire_end wire_min
    set left  [expr {min($x1, $x2) - $wire_end}]
    set right [expr {max($x1, $x2) + $wire_end}]
    set short [expr {$wire_min - ($right - $left)}]
    if {$short > 0} {
        set left  [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    rect $layer $left [expr {$y - $wire_half}] $right [expr {$y + $wire_half}]
}

proc vwire {layer x y1 y2} {
    global wire_half wire_end wire_min
    set bottom [expr {min($y1, $y2) - $wire_end}]
    set top    [expr {max($y1, $y2) + $wire_end}]
    set short  [expr {$wire_min - ($top - $bottom)}]
    if {$short > 0} {
        set bottom [expr {$bottom - $short / 2.0}]
        set top    [expr {$top + $short / 2.0}]
    }
    rect $layer [expr {$x - $wire_half}] $bottom [expr {$x + $wire_half}] $top
}

proc via {kind x y} {
    global via_half
    rect $kind [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# square landing pads keep every metal of a via stack above its minimum area
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    set vias   {via1 via2 via3 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $vias [expr {$level - 1}]] $x $y
        if {$level > $from} {
            set metal [lindex $metals [expr {$level - 1}]]
            rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# diffusion and contact of a p or n tap
proc tap_layers {kind} {
    if {$kind eq "p"} {
        return {psd psc}
    }
    return {nsd nsc}
}

proc tap {kind x1 x2 y} {
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
}

# a tap running up from y1 to y2, whose contacts keep clear of the
# horizontal taps it joins at its ends
proc vtap {kind x y1 y2} {
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.38}] [expr {$x + 0.08}] [expr {$y2 - 0.38}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc label_port {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}
