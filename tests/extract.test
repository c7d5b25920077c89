lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set a2111 sky130_fd_sc_hd__a2111oi_1

# a2111oi_1 extracted once with R and C, its file's text
proc extract_text {} {
    global extract_text
    if {![info exists extract_text]} {
        set r [strand::extract::run $::a2111]
        set f [open [dict get $r $::a2111 file]]; set extract_text [read $f]; close $f
    }
    return $extract_text
}

# TEXT in a fresh temporary file
proc extract_tmp {text} {
    set f [file tempfile path strand_extract.spice]
    puts -nonewline $f $text
    close $f
    return $path
}

proc extract_counts {r} {
    lmap key {devices resistors capacitors signal_rail signal_signal rail_rail} {dict get $r $key}
}

test extract-1 {a2111oi_1 with R and C: devices, resistors, capacitors and their classes} -body {
    set r [dict get [strand::extract::run $a2111] $a2111]
    list [extract_counts $r] [file tail [file dirname [dict get $r file]]] [file exists [dict get $r file]]
} -result {{10 76 106 65 14 27} rc 1}

test extract-2 {a2111oi_1 with C only: the same devices and no resistor} -body {
    set r [dict get [strand::extract::run $a2111 -mode c] $a2111]
    list [dict get $r devices] [dict get $r resistors] [file tail [file dirname [dict get $r file]]]
} -result {10 0 rc_c}

test extract-3 {a cell the kit lacks fails, naming it} -body {
    strand::extract::run sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {extract: sky130_fd_sc_hd__nokit_1: the kit has no layout *sky130_fd_sc_hd__nokit_1.mag}

test extract-4 {an extraction whose port order differs from the kit's fails} -setup {
    set text [extract_text]
    regsub -line {^(\.subckt \S+) A1 A2 } $text {\1 A2 A1 } swapped
    set path [extract_tmp $swapped]
} -body {
    strand::extract::check $a2111 $path
} -cleanup {
    file delete $path
} -returnCodes error -result {sky130_fd_sc_hd__a2111oi_1: port order A2 A1 B1 C1 D1 VGND VNB VPB VPWR Y differs from the kit's A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y}

test extract-5 {the device comparison fails on one W changed, naming the device} -setup {
    set text [extract_text]
    regsub -line {^(X1 .* )w=0\.65 } $text {\1w=0.7 } changed
    set path [extract_tmp $changed]
} -body {
    strand::extract::check $a2111 $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {sky130_fd_sc_hd__a2111oi_1: extracted device X1 (sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 *) has no match in the kit's netlist}

test extract-6 {the unchanged extraction passes the same check} -setup {
    set path [extract_tmp [extract_text]]
} -body {
    extract_counts [strand::extract::check $a2111 $path]
} -cleanup {
    file delete $path
} -result {10 76 106 65 14 27}

test extract-7 {every cell of the flow extracts in both modes with the kit's devices} -body {
    set kit [dict get [strand::corner::kit] spice]
    set out {}
    foreach mode {rc c} {
        dict for {cell r} [strand::extract::run $strand::flow::cells -mode $mode] {
            set devices [llength [dict get [strand::netlist::read $cell $kit] devices]]
            if {[dict get $r devices] != $devices} { lappend out "$mode $cell: [dict get $r devices] devices, the kit $devices" }
            if {$mode eq "c" && [dict get $r resistors] != 0} { lappend out "$mode $cell: resistors" }
            if {$mode eq "rc" && [dict get $r resistors] == 0} { lappend out "$mode $cell: no resistors" }
        }
    }
    set out
} -result {}

test extract-8 {the extraction's capacitors come in one order from run to run} -body {
    set first [extract_text]
    set r [strand::extract::run $a2111]
    set f [open [dict get $r $a2111 file]]; set second [read $f]; close $f
    expr {$first eq $second}
} -result 1

# Magic writes its .ext files beside the layout unless told otherwise, and the kit is not ours.
test extract-9 {an extraction writes nothing into the kit} -body {
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set before [lsort [glob -nocomplain -directory $folder *]]
    strand::extract::run $a2111
    strand::extract::run $a2111 -mode c
    expr {[lsort [glob -nocomplain -directory $folder *]] eq $before}
} -result 1

cleanupTests
