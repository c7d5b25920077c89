lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set cases [file join $here cases netlist_garbled.spice]

test netlist-1 {a2111oi_1 from the kit: ports, pg ports, signals, devices in um} -body {
    set r [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 $kit]
    set x0 [lindex [dict get $r devices] 0]
    set x2 [lindex [dict get $r devices] 2]
    list [dict get $r cell] [dict get $r ports] [dict get $r pg] [dict get $r signals] \
        [llength [dict get $r devices]] \
        [dict get $x0 type] [dict get $x0 d] [dict get $x0 g] [dict get $x0 s] [dict get $x0 b] \
        [dict get $x0 w] [dict get $x0 l] [dict get $x2 type] [dict get $x2 w] \
        [string match {.subckt sky130_fd_sc_hd__a2111oi_1 *.ends} [dict get $r text]]
} -result {sky130_fd_sc_hd__a2111oi_1 {A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y} {VGND VGND VNB VNB VPB VPB VPWR VPWR} {A1 A2 B1 C1 D1 Y} 10 n Y C1 VGND VNB 0.65 0.15 p 1.0 1}

test netlist-2 {a short name finds the one kit cell ending in it} -body {
    dict get [strand::netlist::read inv_1 $kit] cell
} -result sky130_fd_sc_hd__inv_1

test netlist-3 {continuation lines in the port list and a device line} -body {
    set r [strand::netlist::read netlist_good $cases]
    list [dict get $r ports] [lmap d [dict get $r devices] {list [dict get $d name] [dict get $d w] [dict get $d l]}]
} -result {{A VGND VNB VPB VPWR Y} {{X0 0.65 0.15} {X1 1.0 0.15}}}

test netlist-4 {pg ports follow the names given} -body {
    dict get [strand::netlist::read netlist_good $cases {VPWR VGND}] signals
} -result {A VNB VPB Y}

test netlist-5 {SPICE numbers with scale suffixes} -body {
    lmap t {650000u 1e+06u 0.15 2meg 1.5k 420000U} {strand::netlist::number $t}
} -result {0.65 1.0 0.15 2000000.0 1500.0 0.42}

test netlist-6 {a number with an unknown suffix fails} -body {
    strand::netlist::number 650000q
} -returnCodes error -match glob -result {*unknown scale suffix*}

test netlist-7 {a device line with too few nodes fails, naming file, line and cell} -body {
    strand::netlist::read netlist_few_nodes $cases
} -returnCodes error -match glob -result {netlist: */netlist_garbled.spice:15: cell netlist_few_nodes: element 'X0': too few nodes*}

test netlist-8 {an unknown element letter fails, naming file, line and cell} -body {
    strand::netlist::read netlist_bad_letter $cases
} -returnCodes error -match glob -result {netlist: */netlist_garbled.spice:21: cell netlist_bad_letter: element 'Q1': unknown or unsupported element letter*}

test netlist-9 {a parameter without value fails, naming file, line and cell} -body {
    strand::netlist::read netlist_no_value $cases
} -returnCodes error -match glob -result {netlist: */netlist_garbled.spice:25: cell netlist_no_value: element 'X0': parameter without value: 'w'}

test netlist-10 {a parameter with an empty value fails} -body {
    strand::netlist::read netlist_empty_value $cases
} -returnCodes error -match glob -result {netlist: */netlist_garbled.spice:30: cell netlist_empty_value: *parameter without value: 'l='}

test netlist-11 {a cell without .ends fails} -body {
    strand::netlist::read netlist_no_ends $cases
} -returnCodes error -match glob -result {netlist: */netlist_garbled.spice:34: cell netlist_no_ends: no .ends}

test netlist-12 {a missing subckt fails, naming file and cell} -body {
    strand::netlist::read sky130_fd_sc_hd__nokit_1 $kit
} -returnCodes error -match glob -result {netlist: */sky130_fd_sc_hd.spice: no .subckt sky130_fd_sc_hd__nokit_1 in the file}

test netlist-13 {a missing file fails} -body {
    strand::netlist::read netlist_good [file join $here cases nokit.spice]
} -returnCodes error -match glob -result {netlist: */nokit.spice cannot be read (cell netlist_good)}

test ccc-1 {a2111oi_1: one CCC, its stack nodes not driven nodes} -body {
    set r [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 $kit]]
    set c [lindex [dict get $r cccs] 0]
    list [dict get $r inputs] [dict get $r outputs] [llength [dict get $r cccs]] \
        [lsort [dict get $c nodes]] [lsort [dict get $c gates]] [dict get $c drives] [dict get $r order]
} -result {{A1 A2 B1 C1 D1} Y 1 {Y a_217_297# a_316_297# a_420_297# a_568_47#} {A1 A2 B1 C1 D1} Y 0}

test ccc-2 {mux2i_2: the inverter on S comes before the output stage} -body {
    set r [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__mux2i_2 $kit]]
    set out {}
    foreach i [dict get $r order] {
        set c [lindex [dict get $r cccs] $i]
        lappend out [list [lsort [dict get $c gates]] [dict get $c drives]]
    }
    set out
} -result {{S a_27_47#} {{A0 A1 S a_27_47#} Y}}

test ccc-3 {fa_1: two outputs, four CCCs} -body {
    set r [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__fa_1 $kit]]
    list [dict get $r inputs] [dict get $r outputs] [llength [dict get $r cccs]]
} -result {{A B CIN} {COUT SUM} 4}

cleanupTests
