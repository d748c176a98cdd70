# ============================================================================
# timing.tcl    OpenSTA run of the synthesised duras_cal at one corner
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set corner  $::env(CORNER)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib

read_liberty $liberty
read_verilog [file join $root build timing duras_cal.v]
link_design duras_cal
read_sdc [file join $root flow duras_cal.sdc]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Constraint coverage
# ----------------------------------------------------------------------------
check_setup -verbose

# ----------------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------------
# One path a group and check: clk holds setup and hold, asynchronous holds
# the recovery and removal of the reset.
report_checks -path_delay max -group_path_count 1 -fields {net fanout cap slew} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {net fanout cap slew} -digits 3

# Worst half-period path, from a select line to a loop register
report_checks -path_delay max -rise_from [get_clocks clk] -fall_to [get_clocks clk] \
    -fields {net fanout cap slew} -digits 3

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
# A register is named after the net on its output, a port after itself
proc point_name {pin} {
    set name [get_full_name $pin]
    if {[get_ports -quiet $name] != ""} { return $name }
    set cell [get_full_name [get_cells -of_objects $pin]]
    foreach output {Q Q_N} {
        set out [get_pins -quiet $cell/$output]
        if {$out == ""} { continue }
        if {![catch {get_full_name [get_nets -of_objects $out]} net]} { return "$net ($name)" }
    }
    return $name
}

proc worst {delay args} {
    set paths [find_timing_paths -path_delay $delay -group_path_count 1 {*}$args]
    if {[llength $paths] == 0} { return "none" }
    set path [lindex $paths 0]
    return [format "%7.3f ns  %s -> %s" [get_property $path slack] \
                [point_name [get_property $path startpoint]] \
                [point_name [get_property $path endpoint]]]
}

puts "corner    $corner"
puts "setup     [worst max -path_group clk]"
puts "hold      [worst min -path_group clk]"
puts "half      [worst max -path_group clk -rise_from [get_clocks clk] -fall_to [get_clocks clk]]"
puts "recovery  [worst max -path_group asynchronous]"
puts "removal   [worst min -path_group asynchronous]"
