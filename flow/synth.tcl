# ============================================================================
# synth.tcl    Yosys synthesis of duras_cal to sg13g2_stdcell
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set out     [file join $root build timing]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set avoid   {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

file mkdir $out
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl duras_cal.sv] --top duras_cal
yosys hierarchy -check -top duras_cal
yosys proc
yosys opt_clean

# ----------------------------------------------------------------------------
# Copies, selection and terms
# ----------------------------------------------------------------------------
# Select the cells that drive the named wires, back to the registers
proc select_cone {set names} {
    set wires {}
    foreach name $names { lappend wires w:$name }
    set unions [lrepeat [expr {[llength $names] - 1}] %u]
    yosys select -set $set {*}$wires {*}$unions {*}{%ci*:-$aldff[Q] c:* %i}
    yosys select -assert-min 1 @$set
}

# The copies of registers that the RTL makes for fanout would be merged as
# equal registers, so each bit is a cell of its own and kept, with the
# registers they copy.
set copies {slow_q steady_q decision_q zero_q step_slow_q step_steady_q step_decision_q
            step_zero_q valid_copy lock_copy many_copy few_copy top_copy bottom_copy
            trim trim_copy flag_trim positive flag_positive lock}
yosys splitcells
set wires {}
foreach name $copies { lappend wires w:$name }
set unions [lrepeat [expr {[llength $copies] - 1}] %u]
yosys select -set copies {*}$wires {*}$unions {*}{%ci1 c:* %i}
yosys setattr -set keep 1 @copies

# The selection by the captured pair goes into a module of its own, which is
# mapped apart, so that no late select is moved into the candidate logic.
yosys select -set selection {*}{w:*_chosen %ci*:-$aldff[Q] w:*_next %ci*:-$aldff[Q] %d
                                 t:$and t:$or t:$mux t:$not t:$logic_not t:$logic_and %u %u %u %u %u %i}
yosys select -assert-min 1 @selection
yosys submod -name duras_cal_select @selection
yosys setattr -mod -set keep_hierarchy 1 duras_cal_select

# The arithmetic terms of the candidates, which depend on registers alone,
# go into a module of their own too, or ABC folds the late controls into
# their carry chains.
select_cone terms {servo_longer servo_shorter slow_up slow_down ones_up ones_down
                   many_after_up many_after_down few_after_up few_after_down lock_ready
                   word_up word_down dac_p_up dac_n_up dac_p_down dac_n_down
                   fraction_up fraction_down count_with_reversal count_without_reversal
                   below_top above_bottom ones_below_up ones_below_down nonzero_below_up
                   nonzero_below_down unit_up unit_down top_up bottom_down near_rail_up
                   near_rail_down}
yosys submod -name duras_cal_terms @terms
yosys setattr -mod -set keep_hierarchy 1 duras_cal_terms

# ----------------------------------------------------------------------------
# Generic synthesis and flip-flops
# ----------------------------------------------------------------------------
yosys synth -top duras_cal -flatten
yosys dfflegalize -cell \$_DFF_PN0_ 01 -cell \$_DFF_NN0_ 01 -cell \$_DFF_PN1_ 01 -cell \$_DFF_NN1_ 01
yosys techmap -map [file join $root flow set_flops.v]
yosys simplemap
yosys opt_expr
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_clean

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------
# Every module is mapped for speed with buffering and sizing. In the
# selection only nets of more than 16 loads get buffers, because a buffer on
# a select line costs more than the load it takes off the line, and there
# the area-recovering mapping gave the shorter paths.
set constraints [file join $out abc.constr]
set file [open $constraints w]
puts $file "set_driving_cell sg13g2_buf_4"
puts $file "set_load 6.0"
close $file

yosys abc -liberty $liberty -constr $constraints -D 1000 {*}$dont_use duras_cal
yosys abc -liberty $liberty -constr $constraints -D 500 {*}$dont_use duras_cal_terms
yosys abc -liberty $liberty -constr $constraints -D 200 -script {+strash;dc2;map,-D,200,-a;buffer,-N,16;upsize,-D,200;dnsize,-D,200} {*}$dont_use duras_cal_select
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys splitnets
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
yosys tee -o [file join $out cells.rpt] stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec [file join $out duras_cal.v]
