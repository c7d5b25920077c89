# flow.tcl: one corner's cells through the stages (architecture, section 2), with the cell
# records written to build/cells/<corner>/<netlist>/<cell>.dict so that a stage can be rerun.
namespace eval strand::flow {
    # The default cells of the plain library: the combinational cells of Release 1 and the
    # support cells inv_1, nand2_1 and buf_1 (Yosys's abc maps nothing to a library without an
    # inverter, DR-9, and its mapper crashes on one without a buffer, DR-19).
    variable cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__mux2i_2
        sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__o2bb2ai_4
        sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__ebufn_4}
    # The three-state groups (three_state_enable, three_state_disable) are measured but not
    # written yet: the enable tables take the data arcs' index, and signoff found one of them
    # 7.1% off between grid points (TE_B -> Z when A, rise transition, 1.288 ns, 0.97 fF); the
    # disable delays disagree with the current-stop check (tests/misses, tristate-6.3). They
    # stand in signoff/pending by name until each has its own refinement and check.
    variable write_tristate 0
    variable corner tt_025C_1v80
}

proc strand::flow::record_path {corner cell {netlist plain}} {
    return [file join [strand::root] build cells [dict get $corner name] $netlist $cell.dict]
}

proc strand::flow::save {corner rec} {
    set p [record_path $corner [dict get $rec cell]]
    file mkdir [file dirname $p]
    set f [open $p.tmp w]; puts $f $rec; close $f
    file rename -force $p.tmp $p
}

proc strand::flow::load {corner cell} {
    set p [record_path $corner $cell]
    if {![file readable $p]} { error "flow: no record of $cell at [dict get $corner name]: run the earlier stages first ($p)" }
    set f [open $p]; set rec [read $f]; close $f
    return $rec
}

# Netlist, CCC, logic and arcs of each cell; the logic decks of all cells run at once.
proc strand::flow::logic {cells corner} {
    set kit [strand::corner::kit]
    set netfile [dict get $kit spice]
    set recs {}
    foreach cell $cells {
        set rec [strand::netlist::read $cell $netfile]
        lappend recs [strand::ccc::build $rec]
    }
    set res [strand::runner::run [lmap rec $recs {strand::logic::deck $rec $corner}] -label logic]
    set out {}
    foreach rec $recs r $res {
        set rec [strand::logic::apply $rec $corner $r]
        set rec [strand::arcs::find $rec]
        save $corner $rec
        lappend out $rec
    }
    return $out
}

proc strand::flow::leakage {recs corner} {
    set decks [lmap rec $recs {strand::leakage::deck $rec $corner}]
    return [leakage_collect $recs $corner $decks [strand::runner::run $decks -label leakage]]
}

proc strand::flow::leakage_collect {recs corner decks res} {
    set out {}
    foreach rec $recs d $decks r $res {
        set rec [strand::leakage::collect $rec $corner $d $r]
        save $corner $rec
        lappend out $rec
    }
    return $out
}

proc strand::flow::timing {recs corner} {
    set out [strand::timing::run $recs $corner]
    foreach rec $out { save $corner $rec }
    return $out
}

# The three-state stage: enable and disable arcs, and each three-state output's capacitance with
# its driver off. Unless write_tristate is set, the enable and disable groups move to the
# record's `tristate_left_out` (with the tables measured), and the written library has none.
proc strand::flow::tristate {recs corner} {
    variable write_tristate
    set out {}
    foreach rec [strand::tristate::run $recs $corner] {
        if {!$write_tristate && [dict exists $rec three_state_arcs] && [llength [dict get $rec three_state_arcs]] > 0} {
            dict set rec tristate_left_out [dict create arcs [dict get $rec three_state_arcs] \
                tables [dict get $rec tristate_tables] \
                reason "three-state groups not written yet: the enable tables are not refined on their own index (signoff found TE_B -> Z when A, rise transition, 7.1% off at 1.288 ns, 0.97 fF), and the disable delay disagrees with the current-stop check (tests/misses, tristate-6.3)"]
            dict set rec three_state_arcs {}
            dict set rec tristate_tables {}
            # A cell whose model misses is left out of the written library whole (section 8):
            # a library with ebufn_4 but without its three-state arcs would differ from the
            # shipped arc set.
            dict lappend rec left_out [dict create what cell reason [dict get $rec tristate_left_out reason]]
        }
        save $corner $rec
        lappend out $rec
    }
    return $out
}

# The Liberty writer on finished records.
proc strand::flow::write {corner recs file} {
    file mkdir [file dirname $file]
    strand::liberty::write $corner $recs $file -generator "bin/strand-scout lib (make lib), corner [dict get $corner name]"
}

# The whole library of CELLS at CORNER, written to FILE. Returns a summary dict. The logic,
# leakage and pin capacitance decks need only the netlist and its CCCs, so they run in one round;
# the timing rounds follow.
proc strand::flow::lib {cells corner file} {
    set t0 [clock milliseconds]
    set kit [strand::corner::kit]
    set recs {}
    foreach cell $cells {
        lappend recs [strand::ccc::build [strand::netlist::read $cell [dict get $kit spice]]]
    }
    set gdecks [lmap rec $recs {strand::logic::deck $rec $corner}]
    set ldecks [lmap rec $recs {strand::leakage::deck $rec $corner}]
    set pbuilt [strand::timing::pincap_decks $recs $corner]
    set n [llength $recs]
    set res [strand::runner::run [concat $gdecks $ldecks [lindex $pbuilt 0]] -label "logic, leakage and pin capacitance"]
    set pc [strand::timing::pincap_collect $corner $pbuilt [lrange $res [expr {2 * $n}] end]]
    set out {}
    foreach rec $recs r [lrange $res 0 [expr {$n - 1}]] {
        set rec [strand::logic::apply $rec $corner $r]
        set rec [strand::arcs::find $rec]
        dict set rec pincap [dict get $pc [dict get $rec cell]]
        lappend out $rec
    }
    set recs [leakage_collect $out $corner $ldecks [lrange $res $n [expr {2 * $n - 1}]]]
    set recs [timing $recs $corner]
    set recs [tristate $recs $corner]
    write $corner $recs $file
    return [dict create recs $recs seconds [expr {([clock milliseconds] - $t0) / 1000.0}] stats [strand::runner::stats]]
}
