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

# Netlist, CCC, logic and arcs of each cell.
proc strand::flow::logic {cells corner} {
    set kit [strand::corner::kit]
    set netfile [dict get $kit spice]
    set recs {}
    foreach cell $cells {
        set rec [strand::netlist::read $cell $netfile]
        set rec [strand::ccc::build $rec]
        set rec [strand::logic::run $rec $corner]
        set rec [strand::arcs::find $rec]
        save $corner $rec
        lappend recs $rec
    }
    return $recs
}

proc strand::flow::leakage {recs corner} {
    set out {}
    foreach rec $recs {
        set rec [strand::leakage::run $rec $corner]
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
    set recs [leakage $recs $corner]
    set recs [timing $recs $corner]
    file mkdir [file dirname $file]
    strand::liberty::write $corner $recs $file -generator "bin/strand-scout lib (make lib), corner [dict get $corner name]"
    return [dict create recs $recs seconds [expr {([clock milliseconds] - $t0) / 1000.0}] stats [strand::runner::stats]]
}
