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

# an extraction
test netlist-rc-1 {an extraction's devices name nets, its R and C lines are counted, and an internal net is read at one of its nodes} -body {
    set r [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 [file join [file dirname [info script]] cases rc_a2111oi_1.spice]]
    set nodes [lsort -unique [concat {*}[lmap d [dict get $r devices] {list [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d b]}]]]
    list [llength [dict get $r devices]] [dict get $r parasitics] [lsearch -all -inline $nodes *.*] \
        [dict get $r probe a_568_47] [dict exists $r probe Y] [dict get $r signals]
} -result {10 {R 76 C 106 X 0} {} a_568_47.t0 0 {A1 A2 B1 C1 D1 Y}}
test netlist-rc-2 {the extraction's CCCs and pins equal the plain netlist's} -body {
    set rc [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 [file join [file dirname [info script]] cases rc_a2111oi_1.spice]]]
    set plain [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__a2111oi_1 [dict get [strand::corner::kit] spice]]]
    list [expr {[dict get $rc inputs] eq [dict get $plain inputs]}] [expr {[dict get $rc outputs] eq [dict get $plain outputs]}] \
        [llength [dict get $rc cccs]] [llength [dict get $plain cccs]]
} -result {1 1 1 1}
test netlist-rc-3 {an R line without a value fails} -body {
    set f [file tempfile path /tmp/strand_netlist_rc.spice]
    puts $f ".subckt c A VGND VNB VPB VPWR Y\nX0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nR0 A A.t0\n.ends"
    close $f
    catch {strand::netlist::read c $path} m
    file delete $path
    set m
} -match glob -result {netlist: *:3: cell c: element 'R0' is not two nodes and a value: 'R0 A A.t0'}

test netlist-include-1 {a file of includes reads as the file it names} -body {
    set dir [file join [makeDirectory strand_include]]
    set f [open $dir/cells.spice w]
    puts $f "* the cells\n.include \"[file join [strand::root] tests cases rc_nand2_1.spice]\""
    close $f
    set a [strand::netlist::read sky130_fd_sc_hd__nand2_1 $dir/cells.spice]
    set b [strand::netlist::read sky130_fd_sc_hd__nand2_1 [file join [strand::root] tests cases rc_nand2_1.spice]]
    removeDirectory strand_include
    list [string equal [dict get $a text] [dict get $b text]] [llength [dict get $a devices]]
} -result {1 4}

test netlist-include-2 {an include of a missing file fails with its path} -body {
    set dir [file join [makeDirectory strand_include]]
    set f [open $dir/cells.spice w]
    puts $f ".include \"nothere.spice\""
    close $f
    catch {strand::netlist::read nand2_1 $dir/cells.spice} m
    removeDirectory strand_include
    set m
} -match glob -result {netlist: */nothere.spice cannot be read}

test netlist-reduced-1 {a reduced netlist reads with its devices, and its text carries the realised subckts} -body {
    set dir [makeDirectory strand_reduced]
    set text [strand::reduce::netlist reduce_nand {A 2 Y 2} -netlist [file join [file dirname [info script]] cases reduce_nand.spice]]
    set f [open $dir/reduced.spice w]; puts $f "* reduced\n$text"; close $f
    set r [strand::netlist::read reduce_nand $dir/reduced.spice]
    removeDirectory strand_reduced
    list [llength [dict get $r devices]] [dict get $r parasitics X] \
        [regexp -all -line {^\.subckt } [dict get $r text]] [regexp -all -line {^\.ends} [dict get $r text]]
} -result {4 2 3 3}

cleanupTests
