# flow.tcl: one corner's cells through the stages (architecture, section 2), with the cell
# records written to build/cells/<corner>/<netlist>/<cell>.dict so that a stage can be rerun.
namespace eval strand::flow {
    # The default cells of the plain library (Release 1, first cells).
    variable cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1}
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

# The whole library of CELLS at CORNER, written to FILE. Returns a summary dict.
proc strand::flow::lib {cells corner file} {
    set t0 [clock milliseconds]
    set recs [logic $cells $corner]
    # Leakage runs in the first round of timing, sharing its workers.
    set ldecks [lmap rec $recs {strand::leakage::deck $rec $corner}]
    lassign [strand::timing::run_with $recs $corner $ldecks] recs lres
    set recs [leakage_collect $recs $corner $ldecks $lres]
    file mkdir [file dirname $file]
    strand::liberty::write $corner $recs $file -generator "bin/strand-scout lib (make lib), corner [dict get $corner name]"
    return [dict create recs $recs seconds [expr {([clock milliseconds] - $t0) / 1000.0}] stats [strand::runner::stats]]
}
