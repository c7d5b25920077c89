lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set shipped [dict get [strand::corner::load tt_025C_1v80] shipped]

# stdout capture
namespace eval capture {
    namespace export initialize finalize write
    namespace ensemble create
    proc initialize {h mode} { return {initialize finalize write} }
    proc finalize {h} {}
    proc write {h data} { append ::captured $data; return "" }
}

# bench on one library, with its printed lines
proc bench_on {lib} {
    set ::captured ""
    chan push stdout capture
    try {
        set n [strand::proof::bench [list $lib] $::shipped]
    } finally {
        chan pop stdout
    }
    return [list $n [split [string trimright $::captured \n] \n]]
}

# printed lines of CELL naming ATTR
proc lines_of {lines cell {attr ""}} {
    lsearch -all -inline -glob $lines "sky130_fd_sc_hd__$cell*$attr*"
}

test proof-1 {our functions of six cells prove against the shipped file, ebufn_4's three_state apart (DR-2)} -body {
    lassign [bench_on [file join $cases proof_ours.lib]] n lines
    list $n [llength [lsearch -all -glob $lines "*: proved equal*"]] \
        [llength [lsearch -all -glob $lines "sky130_fd_sc_hd__*: proved"]] \
        [lines_of $lines ebufn_4 three_state] [lindex $lines end]
} -result {0 8 6 {{sky130_fd_sc_hd__ebufn_4 Z three_state: proved equal (ours "TE_B", shipped "(TE_B)")}} {unproved = 0}}

test proof-2 {a2111oi_1 one minterm wrong: unproved, SAT names that minterm; inv_1 beside it proves} -body {
    lassign [bench_on [file join $cases proof_minterm.lib]] n lines
    list $n [lindex [lines_of $lines a2111oi_1 function] 0] [lindex [lines_of $lines inv_1 :] end]
} -match glob -result {1 {*Y function: NOT equal (*), they differ at A1&A2&B1&C1&D1} {*inv_1: proved}}

test proof-3 {ebufn_4 with three_state "!TE_B" in place of "TE_B" fails; its function still proves} -body {
    lassign [bench_on [file join $cases proof_three_state.lib]] n lines
    list $n [lines_of $lines ebufn_4]
} -match glob -result {1 {{*Z function: proved equal*} {*Z three_state: NOT equal (ours "!TE_B", shipped "(TE_B)"), they differ at *} {*ebufn_4: UNPROVED}}}

test proof-4 {three_state on one side only fails, whichever side has it} -body {
    lassign [bench_on [file join $cases proof_one_side.lib]] n lines
    list $n [lines_of $lines inv_1 three_state] [lines_of $lines ebufn_4 three_state]
} -result {2 {{sky130_fd_sc_hd__inv_1 Y three_state: only ours has one ("A")}} {{sky130_fd_sc_hd__ebufn_4 Z three_state: only the shipped has one ("(TE_B)")}}}

test proof-5 {a cell or a pin the shipped library lacks, and a name that is no input pin, fail} -body {
    lassign [bench_on [file join $cases proof_missing.lib]] n lines
    list $n [lsearch -inline -glob $lines strand_made_up_cell*] [lindex [lines_of $lines inv_1 Q] 0] [lindex [lines_of $lines nand2_1 function] 0]
} -match glob -result {3 {strand_made_up_cell: the shipped library has no such cell} {*inv_1 Q: the shipped cell has no output pin Q} {*nand2_1 Y function: NOT proved (*): "!(A&C)" reads C, which is not an input pin}}

test proof-6 {a missing, garbled or empty library, a missing or garbled shipped file, or no Yosys, is an error} -body {
    set out {}
    foreach {lib sh pattern} [list \
            proof_nothing.lib $shipped {no Liberty file .*proof_nothing.lib$} \
            proof_garbled.lib $shipped {proof_garbled.lib: the library group does not close$} \
            proof_empty.lib $shipped {proof_empty.lib holds no cell$} \
            proof_ours.lib [file join $cases proof_nothing.lib] {no Liberty file .*proof_nothing.lib$} \
            proof_minterm.lib [file join $cases proof_shipped_garbled.lib] {proof_shipped_garbled.lib, cell sky130_fd_sc_hd__inv_1: unclosed}] {
        lappend out [catch {strand::proof::bench [list [file join $cases $lib]] $sh} msg] [regexp $pattern $msg]
    }
    lappend out [catch {strand::proof::bench {} $shipped} msg] $msg
    set strand::proof::yosys strand_no_such_yosys
    lappend out [catch {strand::proof::bench [list [file join $cases proof_ours.lib]] $shipped} msg] $msg
} -cleanup {
    set strand::proof::yosys yosys
} -result {1 1 1 1 1 1 1 1 1 1 1 {proof: no library to judge} 1 {proof: no Yosys (strand_no_such_yosys) on this machine}}

test proof-7 {a Yosys that prints nothing, fails, or fails after printing success never proves a cell} -body {
    set out {}
    foreach mode {silent error halfway} {
        set strand::proof::yosys [list [info nameofexecutable] [file join $cases proof_yosys_stub.tcl] $mode]
        lassign [bench_on [file join $cases proof_ours.lib]] n lines
        lappend out $mode $n [llength [lsearch -all -glob $lines "*proved equal*"]] \
            [llength [lsearch -all -glob $lines "*undecided, Yosys gave no verdict*"]]
    }
    set out
} -cleanup {
    set strand::proof::yosys yosys
} -result {silent 6 0 8 error 6 0 8 halfway 6 0 8}

test proof-8 {Yosys's verdict agrees with the Tcl truth tables of both expressions, operator by operator} -body {
    set out {}
    foreach {a b} {
        {A|B&C} {A|(B&C)}
        {A|B&C} {(A|B)&C}
        {A B} {A|B}
        {A B} {A*B}
        {A+B} {A|B}
        {A'^B} {!A^B}
        {!A^B} {!(A^B)}
        {A^B&C} {(A^B)&C}
        {1} {A|!A}
        {0} {A&!A}
        {(A C)'} {!A+!C}
    } {
        set same [expr {[strand::function::table $a {A B C}] eq [strand::function::table $b {A B C}]}]
        set v [dict get [strand::proof::prove $a $b {A B C}] verdict]
        lappend out [expr {$v eq ($same ? "proved" : "differs") ? "ok" : "$a|$b:$v"}]
    }
    set out
} -result {ok ok ok ok ok ok ok ok ok ok ok}

test proof-9 {the Verilog of a Liberty expression: every operator, constants, escaped names} -body {
    list [strand::proof::verilog "A0' S' + A1 * S ^ 1" {A0 A1 S}] \
        [catch {strand::proof::verilog "A & (B" {A B}} msg] $msg \
        [catch {strand::proof::verilog "A & # B" {A B}} msg] $msg
} -result [list "(((~\\A0 ) & (~\\S )) | (\\A1  & (\\S  ^ 1'b1)))" 1 {function: missing ')' in 'A & (B'} 1 {function: bad character '#' in expression 'A & # B'}]

cleanupTests
