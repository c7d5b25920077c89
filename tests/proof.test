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

# sequential cells

set seq_shipped [strand::proof::read_shipped $shipped {sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfxtp_1}]

# Records as the recognition gives them, the next_state tables written out by hand over
# [concat data IQ].
proc seq_record {cell} {
    switch -- $cell {
        sdfxtp_1 {
            set data {D SCD SCE}
            set next "(D&!SCE) | (SCD&SCE)"
            set table {0 0 0 0 0 0 1 1 1 1 0 0 1 1 1 1}
        }
        dfxtp_1 { set data D; set next D; set table {0 0 1 1} }
    }
    dict create cell sky130_fd_sc_hd__$cell sequential 1 inputs [concat CLK $data] outputs Q \
        clock CLK edge rising clocked_on CLK data $data next_state $table next_state_function $next \
        function {Q IQ} seq_arcs {}
}

# REC judged against BODY, or against its shipped cell
proc seq_judge {rec args} {
    set cell [dict get $rec cell]
    set body [expr {[llength $args] ? [lindex $args 0] : [dict get $::seq_shipped $cell]}]
    strand::proof::sequential $cell $rec $body
}

# a small dfxtp_1 body, its ff at the top or inside test_cell or absent
proc seq_body {where} {
    set ff {group ff {IQ IQ_N} {{simple clocked_on CLK} {simple next_state D}}}
    set body {
        {simple area 20.0}
        {group pin CLK {{simple clock true} {simple direction input}}}
        {group pin D {{simple direction input}}}
        {group pin Q {{simple direction output} {simple function IQ}}}
    }
    switch -- $where {
        top { lappend body $ff }
        test_cell { lappend body [list group test_cell {} [list $ff {group pin D {{simple direction input}}}]] }
    }
    return $body
}

# printed lines and result of SCRIPT
proc printed {script} {
    set ::captured ""
    chan push stdout capture
    try {
        set r [uplevel 1 $script]
    } finally {
        chan pop stdout
    }
    return [list $r [split [string trimright $::captured \n] \n]]
}

# Stand in for the recognition with those of RECS that the caller asks for, keeping any real
# sequential_records aside.
proc seq_records_stub {recs} {
    if {[info commands ::strand::flow::sequential_records] ne "" && [info commands ::seq_saved_records] eq ""} {
        rename ::strand::flow::sequential_records ::seq_saved_records
    }
    proc ::strand::flow::sequential_records {cells corner} "set ::seq_asked \[dict get \$corner name\]
        return \[lmap rec [list $recs] {expr {\[dict get \$rec cell\] in \$cells ? \$rec : \[continue\]}}\]"
}
proc seq_records_restore {} {
    rename ::strand::flow::sequential_records {}
    if {[info commands ::seq_saved_records] ne ""} { rename ::seq_saved_records ::strand::flow::sequential_records }
}

test proof-10 {sdfxtp_1 and dfxtp_1 records prove against the shipped tt_025C_1v80 cells: next_state, clocked_on and Q} -body {
    lmap cell {sdfxtp_1 dfxtp_1} {
        set r [seq_judge [seq_record $cell]]
        list [dict get $r proved] {*}[dict get $r lines]
    }
} -result {{1 {sky130_fd_sc_hd__sdfxtp_1 ff next_state: proved equal (ours "(D&!SCE) | (SCD&SCE)", shipped "(D&!SCE) | (SCD&SCE)")} {sky130_fd_sc_hd__sdfxtp_1 ff clocked_on: proved equal (ours "CLK", shipped "CLK")} {sky130_fd_sc_hd__sdfxtp_1 Q function: proved equal (ours "IQ", shipped "IQ")} {sky130_fd_sc_hd__sdfxtp_1: proved}} {1 {sky130_fd_sc_hd__dfxtp_1 ff next_state: proved equal (ours "D", shipped "D")} {sky130_fd_sc_hd__dfxtp_1 ff clocked_on: proved equal (ours "CLK", shipped "CLK")} {sky130_fd_sc_hd__dfxtp_1 Q function: proved equal (ours "IQ", shipped "IQ")} {sky130_fd_sc_hd__dfxtp_1: proved}}}

test proof-11 {sdfxtp_1 with SCE's sense inverted in next_state fails, at a vector where the two differ} -body {
    set rec [dict replace [seq_record sdfxtp_1] next_state_function "(D&SCE) | (SCD&!SCE)" \
        next_state {0 0 0 0 1 1 0 0 0 0 1 1 1 1 1 1}]
    set r [seq_judge $rec]
    set line [lsearch -inline -glob [dict get $r lines] "*ff next_state:*"]
    regexp {differ at (\S+)$} $line -> vector
    set values [dict create]
    foreach lit [split $vector &] {
        dict set values [string trimleft $lit !] [expr {[string index $lit 0] ne "!"}]
    }
    list [dict get $r proved] $line [lindex [dict get $r lines] end] \
        [expr {[strand::function::evaluate "(D&SCE) | (SCD&!SCE)" $values] != [strand::function::evaluate "(D&!SCE) | (SCD&SCE)" $values]}]
} -match glob -result {0 {sky130_fd_sc_hd__sdfxtp_1 ff next_state: NOT equal (ours "(D&SCE) | (SCD&!SCE)", shipped "(D&!SCE) | (SCD&SCE)"), they differ at *} {sky130_fd_sc_hd__sdfxtp_1: UNPROVED} 1}

test proof-12 {a falling clock, clocked_on "!CLK", fails; next_state and Q still prove} -body {
    set r [seq_judge [dict replace [seq_record sdfxtp_1] edge falling clocked_on !CLK]]
    list [dict get $r proved] [lrange [dict get $r lines] 1 end]
} -match glob -result {0 {{*ff clocked_on: NOT equal (ours "!CLK", shipped "CLK"), they differ at *} {*Q function: proved equal*} {*sdfxtp_1: UNPROVED}}}

test proof-13 {Q as IQ_N fails against the shipped IQ, whichever cell} -body {
    lmap cell {sdfxtp_1 dfxtp_1} {
        set r [seq_judge [dict replace [seq_record $cell] function {Q IQ_N}]]
        list [dict get $r proved] [lsearch -inline -glob [dict get $r lines] "*Q function:*"]
    }
} -match glob -result {{0 {*sdfxtp_1 Q function: NOT equal (ours "IQ_N", shipped "IQ"), they differ at *IQ}} {0 {*dfxtp_1 Q function: NOT equal (ours "IQ_N", shipped "IQ"), they differ at *IQ}}}

test proof-14 {a shipped body without an ff of its own fails, also with one inside test_cell; with one at the top it proves} -body {
    lmap where {none test_cell top} {
        set r [seq_judge [seq_record dfxtp_1] [seq_body $where]]
        list [dict get $r proved] [lindex [dict get $r lines] 0]
    }
} -result {{0 {sky130_fd_sc_hd__dfxtp_1: the shipped cell has no ff group of its own}} {0 {sky130_fd_sc_hd__dfxtp_1: the shipped cell has no ff group of its own}} {1 {sky130_fd_sc_hd__dfxtp_1 ff next_state: proved equal (ours "D", shipped "D")}}}

test proof-15 {a missing attribute or cell, an unreadable expression, a record inconsistent with itself: never proved} -body {
    set rec [seq_record dfxtp_1]
    set out {}
    # no next_state in the shipped ff
    set body [lreplace [seq_body none] end+1 end+1 {group ff {IQ IQ_N} {{simple clocked_on CLK}}}]
    lappend out [seq_judge $rec $body]
    # no function on the shipped Q
    lappend out [seq_judge $rec [string map {"{simple function IQ}" ""} [seq_body top]]]
    # no such shipped cell
    lappend out [seq_judge $rec {}]
    # no next_state_function in the record
    lappend out [seq_judge [dict remove $rec next_state_function]]
    # a next_state_function over a pin that is no data pin
    lappend out [seq_judge [dict replace $rec next_state_function "D&E"]]
    # a table that is not the record's function
    lappend out [seq_judge [dict replace $rec next_state {0 1 1 1}]]
    lmap r $out { list [dict get $r proved] [lsearch -all -inline -not -glob [dict get $r lines] "*: proved*"] }
} -result {{0 {{sky130_fd_sc_hd__dfxtp_1 ff next_state: the shipped ff has none (ours "D")} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}} {0 {{sky130_fd_sc_hd__dfxtp_1 Q function: the shipped pin has none} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}} {0 {{sky130_fd_sc_hd__dfxtp_1: the shipped library has no such cell} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}} {0 {{sky130_fd_sc_hd__dfxtp_1: the record has no next_state_function} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}} {0 {{sky130_fd_sc_hd__dfxtp_1 ff next_state: the record's next_state_function "D&E" is not its next_state table over {D IQ}} {sky130_fd_sc_hd__dfxtp_1 ff next_state: NOT proved (ours "D&E", shipped "D"): "D&E" reads E, which is not an input pin} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}} {0 {{sky130_fd_sc_hd__dfxtp_1 ff next_state: the record's next_state_function "D" is not its next_state table over {D IQ}} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}}}}

test proof-16 {a Yosys that prints nothing, fails, or fails after printing success never proves a sequential cell} -body {
    set out {}
    foreach mode {silent error halfway} {
        set strand::proof::yosys [list [info nameofexecutable] [file join $cases proof_yosys_stub.tcl] $mode]
        set r [seq_judge [seq_record sdfxtp_1]]
        lappend out $mode [dict get $r proved] [llength [lsearch -all -glob [dict get $r lines] "*undecided, Yosys gave no verdict*"]]
    }
    set out
} -cleanup {
    set strand::proof::yosys yosys
} -result {silent 0 3 error 0 3 halfway 0 3}

test proof-17 {the bench judges the recognised sequential cells that no library holds, at tt_025C_1v80} -setup {
    seq_records_stub [list [seq_record sdfxtp_1] [dict replace [seq_record dfxtp_1] function {Q IQ_N}] \
        [dict replace [seq_record dfxtp_1] cell sky130_fd_sc_hd__inv_1]]
} -body {
    lassign [printed {strand::bench::sequential function [list [file join $cases proof_ours.lib]]}] n lines
    list $n $::seq_asked [lindex $lines 0] [lsearch -all -inline -regexp $lines {^\S+: (proved|UNPROVED)$}] \
        [lsearch -all -inline -glob $lines "*inv_1*"]
} -cleanup {
    seq_records_restore
} -result {1 tt_025C_1v80 {sequential cells, recognised and not yet written: sky130_fd_sc_hd__sdfxtp_1, sky130_fd_sc_hd__dfxtp_1} {{sky130_fd_sc_hd__sdfxtp_1: proved} {sky130_fd_sc_hd__dfxtp_1: UNPROVED}} {}}

# sdfxtp_2, which no library holds, stands for a cell of the brief not written yet.
test proof-18 {bench function -all prints one unproved line, after the sequential cells, counting them} -setup {
    set saved_brief $strand::flow::brief
    lappend strand::flow::brief sky130_fd_sc_hd__sdfxtp_2
    seq_records_stub [list [dict replace [seq_record sdfxtp_1] function {Q IQ_N} cell sky130_fd_sc_hd__sdfxtp_2]]
} -body {
    lassign [printed {strand::bench::run function [dict create -corner "" -lib "" -netlist "" -all 1 -kind plain]}] - lines
    set totals [lsearch -all -inline -glob $lines "*unproved = *"]
    list [llength $totals] [expr {[lindex $lines end] eq [lindex $totals 0]}] \
        [expr {[lsearch -glob $lines "sequential cells, *"] > [lindex [lsearch -all -glob $lines "library *"] end]}] \
        [expr {[lindex $totals 0] eq "unproved = [llength [lsearch -all -glob $lines *UNPROVED]]"}] \
        [lsearch -all -inline -glob $lines "*sdfxtp_?: *"]
} -cleanup {
    seq_records_restore
    set strand::flow::brief $saved_brief
} -result {1 1 1 1 {{sky130_fd_sc_hd__sdfxtp_1: proved} {sky130_fd_sc_hd__sdfxtp_1: proved} {sky130_fd_sc_hd__sdfxtp_2: UNPROVED}}}

cleanupTests
