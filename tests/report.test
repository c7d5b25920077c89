lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

proc write {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

set header "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

test report-kit-1 {the kit median per cell and table kind, by hand} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header \
        "a,X-Y,combinational,cell_rise,0 0,110,100\n" \
        "a,X-Y,combinational,cell_fall,0 0,80,100\n" \
        "b,X-Y,combinational,cell_rise,0 0,105,100\n"]]
    set k [strand::report::kit_by_kind $csv]
    removeDirectory strand_report
    list [format %.1f [dict get $k all]] [dict get $k count] [format %.1f [dict get $k cells a]] \
        [format %.1f [dict get $k kinds cell_rise]] [format %.1f [dict get $k kinds cell_fall]] [format %.2f [dict get $k faster]]
} -result {10.0 3 15.0 7.5 20.0 4.76}

test report-kit-2 {a garbled line fails} -body {
    set dir [makeDirectory strand_report]
    set csv [write $dir/reference.csv [string cat $header "a,X-Y,combinational,cell_rise,0 0,110,\n"]]
    set code [catch {strand::report::kit_by_kind $csv} m]
    removeDirectory strand_report
    list $code $m
} -match glob -result {1 {report: */reference.csv: cannot read a,X-Y,combinational,cell_rise,0 0,110,}}

test report-kit-3 {a report.json with no kit median at the corner fails} -body {
    set dir [makeDirectory strand_report]
    set json [write $dir/report.json {{"figures": {"kit_median_error_tt_100C_1v80_plain_pct": 18.0}}}]
    set code [catch {strand::report::kit_figure $json tt_025C_1v80} m]
    set ok [strand::report::kit_figure $json tt_100C_1v80]
    removeDirectory strand_report
    list $code $m $ok
} -match glob -result {1 {report: */report.json has no kit median at tt_025C_1v80} 18.0}

cleanupTests
