lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
set hand [file join $cases arcdiff_hand.lib]
set ref [file join $cases arcdiff_ref.lib]
testConstraint sta [expr {[auto_execok sta] ne ""}]

proc arcdiff_text {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}
# TEXT in a fresh temporary file
proc arcdiff_tmp {text} {
    set f [file tempfile path /tmp/strand_arcdiff.lib]
    puts -nonewline $f $text
    close $f
    lappend ::arcdiff_tmps $path
    return $path
}
set arcdiff_tmps {}

# the comparison alone

# shipped lacks C1, adds D1 and swaps B1
set ours {
    {A1 Y combinational negative_unate}
    {B1 Y combinational negative_unate}
    {C1 Y combinational negative_unate}
    {S Y combinational positive_unate}
    {S Y combinational negative_unate}
}
set shipped {
    {A1 Y combinational negative_unate}
    {B1 Y combinational positive_unate}
    {D1 Y combinational negative_unate}
    {S Y combinational negative_unate}
    {S Y combinational positive_unate}
}

test arcdiff-1.1 {one missing, one extra, one swapped sense: exactly three differences} -body {
    strand::arcdiff::diff $ours $shipped
} -result [list \
    {kind sense ours {B1 Y combinational negative_unate} shipped {B1 Y combinational positive_unate}} \
    {kind ours tuple {C1 Y combinational negative_unate}} \
    {kind shipped tuple {D1 Y combinational negative_unate}}]

test arcdiff-1.2 {the same lists in the other order: three differences, sides mirrored} -body {
    strand::arcdiff::diff $shipped $ours
} -result [list \
    {kind sense ours {B1 Y combinational positive_unate} shipped {B1 Y combinational negative_unate}} \
    {kind shipped tuple {C1 Y combinational negative_unate}} \
    {kind ours tuple {D1 Y combinational negative_unate}}]

test arcdiff-1.3 {one swapped sense alone is one difference (just past the bound 0)} -body {
    llength [strand::arcdiff::diff {{A Y combinational positive_unate}} {{A Y combinational negative_unate}}]
} -result 1

test arcdiff-1.4 {duplicate tuples (one group a `when`) collapse: equal sets give none} -body {
    strand::arcdiff::diff [concat $ours $ours] [lreverse $ours]
} -result {}

test arcdiff-1.5 {non_unate in one group against positive and negative groups: three differences} -body {
    strand::arcdiff::diff {{A X combinational non_unate}} \
        {{A X combinational positive_unate} {A X combinational negative_unate}}
} -result [list {kind ours tuple {A X combinational non_unate}} \
    {kind shipped tuple {A X combinational negative_unate}} \
    {kind shipped tuple {A X combinational positive_unate}}]

test arcdiff-1.6 {a sense on another timing_type is no swap: two differences} -body {
    llength [strand::arcdiff::diff {{TE Z three_state_enable positive_unate}} \
        {{TE Z three_state_disable negative_unate}}]
} -result 2

test arcdiff-1.7 {a garbled tuple fails} -body {
    strand::arcdiff::diff {{A Y combinational}} {}
} -returnCodes error -match glob -result {*is not {related_pin pin timing_type timing_sense}}

test arcdiff-1.8 {a sense that is not Liberty's fails} -body {
    strand::arcdiff::diff {} {{A Y combinational inverting}}
} -returnCodes error -match glob -result {*is not a timing sense}

# OpenSTA roles and edges to Liberty names

test arcdiff-2.1 {roles and edges map to timing_type and timing_sense} -body {
    list \
        [strand::arcdiff::tuple A Y combinational {{rise fall} {fall rise}}] \
        [strand::arcdiff::tuple A Y combinational {{rise rise} {fall fall}}] \
        [strand::arcdiff::tuple A Y combinational {{fall fall} {rise fall} {rise rise} {fall rise}}] \
        [strand::arcdiff::tuple TE_B Z {tristate enable} {{fall rise} {fall fall}}] \
        [strand::arcdiff::tuple TE_B Z {tristate disable} {{rise rise} {rise fall}}] \
        [strand::arcdiff::tuple TE Z {tristate disable} {{fall rise} {fall fall}}] \
        [strand::arcdiff::tuple CLK Q {Reg Clk to Q} {{rise rise} {rise fall}}] \
        [strand::arcdiff::tuple RESET_B Q {Reg Set/Clr} {{fall fall}}] \
        [strand::arcdiff::tuple CLK D setup {{rise rise} {rise fall}}] \
        [strand::arcdiff::tuple GATE D hold {{fall rise} {fall fall}}]
} -result {{A Y combinational negative_unate} {A Y combinational positive_unate} {A Y combinational non_unate} {TE_B Z three_state_enable negative_unate} {TE_B Z three_state_disable positive_unate} {TE Z three_state_disable negative_unate} {CLK Q rising_edge non_unate} {RESET_B Q clear positive_unate} {CLK D setup_rising -} {GATE D hold_falling -}}

test arcdiff-2.2 {a role without a Liberty name here fails} -body {
    strand::arcdiff::tuple A Y {output setup} {{rise rise}}
} -returnCodes error -match glob -result {*has no Liberty timing_type here}

test arcdiff-2.3 {an arc set without arcs fails} -body {
    strand::arcdiff::tuple A Y combinational {}
} -returnCodes error -match glob -result {*has no timing arcs}

test arcdiff-2.4 {sta output cut short fails} -body {
    strand::arcdiff::parse "LIB lib a\nLIB ref b\nCELL lib c\nCELL ref c\n"
} -returnCodes error -match glob -result {*no ARCS DONE*}

test arcdiff-2.5 {an unknown sta line fails} -body {
    strand::arcdiff::parse "LIB lib a\nLIB ref b\nWarning 1: something\nARCS DONE\n"
} -returnCodes error -match glob -result {*not understood: Warning 1: something}

# OpenSTA reading the hand-made Liberty

test arcdiff-3.1 {OpenSTA reads the hand-made library's tuples: two senses of S, non_unate, three-state} -constraints sta -body {
    set res [strand::arcdiff::parse [strand::arcdiff::run_sta $hand $ref]]
    lmap cell [dict get $res cells] {
        list $cell [lsort -unique [dict get $res tuples $cell lib]]
    }
} -result {{hand_ebufn {{A Z combinational positive_unate} {TE_B Z three_state_disable positive_unate} {TE_B Z three_state_enable negative_unate}}} {hand_mux2i {{A0 Y combinational negative_unate} {A1 Y combinational negative_unate} {S Y combinational negative_unate} {S Y combinational positive_unate}}} {hand_xor2 {{A X combinational non_unate} {B X combinational non_unate}}}}

test arcdiff-3.2 {the bench on the hand-made pair: each planted difference printed, six} -constraints sta -body {
    set n [strand::arcdiff::bench $hand $ref]
} -result 6 -match regexp -output {arcs hand_ebufn TE_B->Z three_state_disable positive_unate: only in ours
.*arcs hand_mux2i A1->Y combinational: sense swapped, ours negative_unate, shipped positive_unate
arcs hand_mux2i S->Y combinational positive_unate: only in ours
.*arcs hand_xor2 A->X combinational non_unate: only in ours
arcs hand_xor2 A->X combinational negative_unate: only in shipped
arcs hand_xor2 A->X combinational positive_unate: only in shipped
shipped_differences = 6
$}

test arcdiff-3.9 {shipped arcs the pending list leaves out are the project's gap, printed and not counted} -constraints sta -body {
    set pending [arcdiff_tmp "strand:r1:other  a row of another kind\nstrand:r1:arc/hand_xor2/A->X/combinational/negative_unate  left out\nstrand:r1:arc/hand_xor2/A->X/combinational/positive_unate  left out\nstrand:r1:arc/hand_xor2/B->X/combinational/negative_unate  no such shipped arc\n"]
    set n [strand::arcdiff::bench $hand $ref $pending]
} -result 4 -match regexp -output {arcs hand_xor2: tuples ours 2, shipped 3; differences 1
arcs hand_xor2 A->X combinational non_unate: only in ours
arcs hand_xor2 A->X combinational negative_unate: only in shipped, left out of this library: the project's gap strand:r1:arc/hand_xor2/A->X/combinational/negative_unate
arcs hand_xor2 A->X combinational positive_unate: only in shipped, left out of this library: the project's gap strand:r1:arc/hand_xor2/A->X/combinational/positive_unate
shipped_differences = 4
$}

test arcdiff-3.3 {the bench against the same arcs under another library name: zero} -constraints sta -body {
    set same [arcdiff_tmp [string map {"library (arcdiff_hand)" "library (arcdiff_same)"} [arcdiff_text $hand]]]
    strand::arcdiff::bench $hand $same
} -result 0 -match glob -output "*shipped_differences = 0\n"

test arcdiff-3.4 {a garbled shipped file (cut in the middle) fails, never a zero} -constraints sta -body {
    set text [string map {"library (arcdiff_hand)" "library (arcdiff_cut)"} [arcdiff_text $hand]]
    strand::arcdiff::bench $hand [arcdiff_tmp [string range $text 0 [expr {[string length $text] / 2}]]]
} -returnCodes error -match glob -result {arcdiff: sta exited with status 1:*} -output {}

test arcdiff-3.5 {a shipped file that is not Liberty fails} -constraints sta -body {
    strand::arcdiff::bench $hand [arcdiff_tmp "cell_rise : 0.1;\nthis is no library\n"]
} -returnCodes error -match glob -result {arcdiff: sta exited with status 1:*} -output {}

test arcdiff-3.6 {a missing shipped file fails} -body {
    strand::arcdiff::bench $hand [file join $cases arcdiff_none.lib]
} -returnCodes error -result "arcdiff: no shipped library file [file join $cases arcdiff_none.lib]" -output {}

test arcdiff-3.7 {a missing library file fails} -body {
    strand::arcdiff::bench [file join $cases arcdiff_none.lib] $ref
} -returnCodes error -result "arcdiff: no library file [file join $cases arcdiff_none.lib]" -output {}

test arcdiff-3.8 {a cell the shipped library lacks fails, not a silent pass} -constraints sta -body {
    strand::arcdiff::bench $hand [arcdiff_tmp [string map {hand_xor2 hand_xor3} [arcdiff_text $ref]]]
} -returnCodes error -result {arcdiff: cell hand_xor2 of the library is not in the shipped library} -output {}

test arcdiff-3.9 {both files with one library name fail (OpenSTA warns; the arcs could mix)} -constraints sta -body {
    strand::arcdiff::bench $hand $hand
} -returnCodes error -match glob -result {*already exists*} -output {}

# sequential cells against the shipped Liberty

set seq_corner [strand::corner::load tt_025C_1v80]
set sdfxtp [dict get [strand::proof::read_shipped [dict get $seq_corner shipped] sky130_fd_sc_hd__sdfxtp_1] sky130_fd_sc_hd__sdfxtp_1]

# the arcs of a sdfxtp_1 record
proc arcdiff_seq_arcs {} {
    set arcs [list [dict create type rising_edge related CLK pin Q sense non_unate states {}]]
    foreach pin {D SCD SCE} {
        foreach type {setup_rising hold_rising} {
            lappend arcs [dict create type $type related CLK pin $pin sense - states {}]
        }
    }
    lappend arcs [dict create type min_pulse_width related CLK pin CLK sense - states {}]
}
proc arcdiff_seq_record {arcs} {
    dict create cell sky130_fd_sc_hd__sdfxtp_1 sequential 1 inputs {CLK D SCD SCE} outputs Q seq_arcs $arcs
}

test arcdiff-4.1 {the shipped sdfxtp_1's timing groups as tuples: clock to Q, three setups and holds, the pulse width} -body {
    lsort -unique [strand::arcdiff::sequential_tuples $sdfxtp]
} -result {{CLK CLK min_pulse_width -} {CLK D hold_rising -} {CLK D setup_rising -} {CLK Q rising_edge non_unate} {CLK SCD hold_rising -} {CLK SCD setup_rising -} {CLK SCE hold_rising -} {CLK SCE setup_rising -}}

test arcdiff-4.2 {a body's tuples: combinational where no timing_type, `-` where no sense, one per related pin, none from test_cell} -body {
    strand::arcdiff::sequential_tuples {
        {group pin A {{simple direction input}}}
        {group pin Y {{simple direction output} {group timing {} {{simple related_pin "A B"}}}}}
        {group test_cell {} {{group pin Y {{simple direction output} {group timing {} {{simple related_pin C} {simple timing_type rising_edge}}}}}}}
    }
} -result {{A Y combinational -} {B Y combinational -}}

test arcdiff-4.3 {the record's arc set of sdfxtp_1 against the shipped cell: no difference} -body {
    strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [arcdiff_seq_record [arcdiff_seq_arcs]] $sdfxtp
} -result {count 0 lines {}}

test arcdiff-4.4 {sdfxtp_1 without hold_rising on SCE: one difference, only in shipped} -body {
    set arcs [lmap a [arcdiff_seq_arcs] {
        expr {[dict get $a pin] eq "SCE" && [dict get $a type] eq "hold_rising" ? [continue] : $a}
    }]
    strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [arcdiff_seq_record $arcs] $sdfxtp
} -result {count 1 lines {{arcs sky130_fd_sc_hd__sdfxtp_1 CLK->SCE hold_rising -: only in shipped}}}

test arcdiff-4.5 {sdfxtp_1 with D's setup arc swapped end for end, D->CLK: two differences} -body {
    set arcs [lmap a [arcdiff_seq_arcs] {
        if {[dict get $a pin] eq "D" && [dict get $a type] eq "setup_rising"} { dict set a pin CLK; dict set a related D }
        set a
    }]
    strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [arcdiff_seq_record $arcs] $sdfxtp
} -result {count 2 lines {{arcs sky130_fd_sc_hd__sdfxtp_1 CLK->D setup_rising -: only in shipped} {arcs sky130_fd_sc_hd__sdfxtp_1 D->CLK setup_rising -: only in ours}}}

test arcdiff-4.6 {a record without seq_arcs, an arc without its type, or no shipped cell fails, never a zero} -body {
    set out {}
    lappend out [catch {strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [dict remove [arcdiff_seq_record {}] seq_arcs] $sdfxtp} msg] $msg
    lappend out [catch {strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [arcdiff_seq_record {{related CLK pin Q sense non_unate}}] $sdfxtp} msg] $msg
    lappend out [catch {strand::arcdiff::sequential sky130_fd_sc_hd__sdfxtp_1 [arcdiff_seq_record [arcdiff_seq_arcs]] {}} msg] $msg
} -result {1 {arcdiff: the record of sky130_fd_sc_hd__sdfxtp_1 has no seq_arcs} 1 {arcdiff: an arc of sky130_fd_sc_hd__sdfxtp_1 has no type} 1 {arcdiff: cell sky130_fd_sc_hd__sdfxtp_1 is not in the shipped library}}

# Stand in for the recognition with RECS and CharLib's bench with nothing, keeping the real
# procedures aside.
proc arcdiff_stub {recs} {
    foreach name {::strand::flow::sequential_records ::strand::charlib::bench} {
        if {[info commands $name] ne "" && [info commands ${name}_saved] eq ""} { rename $name ${name}_saved }
    }
    proc ::strand::flow::sequential_records {cells corner} "return \[lmap rec [list $recs] {expr {\[dict get \$rec cell\] in \$cells ? \$rec : \[continue\]}}\]"
    proc ::strand::charlib::bench {args} {}
}
proc arcdiff_restore {} {
    foreach name {::strand::flow::sequential_records ::strand::charlib::bench} {
        rename $name {}
        if {[info commands ${name}_saved] ne ""} { rename ${name}_saved $name }
    }
}

# stdout capture
namespace eval arcdiff_capture {
    namespace export initialize finalize write
    namespace ensemble create
    proc initialize {h mode} { return {initialize finalize write} }
    proc finalize {h} {}
    proc write {h data} { append ::arcdiff_captured $data; return "" }
}

# sdfxtp_2, which no library holds, stands for a cell of the brief not written yet.
test arcdiff-4.7 {bench arcs -all prints one shipped_differences line, last, that adds the unwritten sequential cells' differences} -constraints sta -setup {
    set arcs [lmap a [arcdiff_seq_arcs] {
        expr {[dict get $a pin] eq "SCE" && [dict get $a type] eq "hold_rising" ? [continue] : $a}
    }]
    set saved_brief $strand::flow::brief
    lappend strand::flow::brief sky130_fd_sc_hd__sdfxtp_2
    arcdiff_stub [list [dict replace [arcdiff_seq_record $arcs] cell sky130_fd_sc_hd__sdfxtp_2]]
} -body {
    set ::arcdiff_captured ""
    chan push stdout arcdiff_capture
    try {
        strand::bench::run arcs [dict create -corner "" -lib "" -netlist "" -all 1 -kind plain]
    } finally {
        chan pop stdout
    }
    set lines [split [string trimright $::arcdiff_captured \n] \n]
    set sum 0
    foreach l $lines { if {[regexp {^arcs \S+: tuples .*; differences (\d+)$} $l -> n]} { incr sum $n } }
    set at [lsearch $lines "sequential cells, *"]
    list [llength [lsearch -all -glob $lines "*shipped_differences*"]] [expr {[lindex $lines end] eq "shipped_differences = $sum"}] \
        [expr {$at > [lindex [lsearch -all -glob $lines "library *"] end]}] [lrange $lines $at end-1]
} -cleanup {
    arcdiff_restore
    set strand::flow::brief $saved_brief
} -result {1 1 1 {{sequential cells, recognised and not yet written: sky130_fd_sc_hd__sdfxtp_2} {arcs sky130_fd_sc_hd__sdfxtp_2: tuples ours 7, shipped 8; differences 1} {arcs sky130_fd_sc_hd__sdfxtp_2 CLK->SCE hold_rising -: only in shipped}}}

foreach f $arcdiff_tmps { file delete $f }
cleanupTests
