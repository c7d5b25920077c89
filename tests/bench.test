lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc interval_share {index x} {
    set i [strand::grid::interval $index $x]
    set a [lindex $index $i]; set b [lindex $index [expr {$i + 1}]]
    list $i [expr {($x - $a) / ($b - $a)}]
}

test bench-points-1 {three points a table: off the grid and off the midpoints in both axes, one in each axis's last interval} -body {
    set strand::bench::state 12345
    set i1 {0.01 0.05 0.2 1.5}
    set i2 {0.0005 0.002 0.01 0.04 0.1}
    set ok 1
    set last1 0; set last2 0
    for {set k 0} {$k < 50} {incr k} {
        set pts [strand::bench::unseen_points $i1 $i2]
        if {[llength $pts] != 3} { set ok 0 }
        foreach p $pts {
            lassign [interval_share $i1 [lindex $p 0]] a u
            lassign [interval_share $i2 [lindex $p 1]] b v
            foreach s [list $u $v] {
                if {$s < 0.05 || $s > 0.95 || abs($s - 0.5) < 0.05} { set ok 0 }
            }
        }
        if {[lindex [interval_share $i1 [lindex $pts 0 0]] 0] == 2} { incr last1 }
        if {[lindex [interval_share $i2 [lindex $pts 1 1]] 0] == 3} { incr last2 }
    }
    list $ok $last1 $last2
} -result {1 50 50}
test bench-points-2 {the draw is the same from the same seed} -body {
    set strand::bench::state 7
    set a [strand::bench::unseen_points {0 1 2} {0 1 2}]
    set strand::bench::state 7
    set b [strand::bench::unseen_points {0 1 2} {0 1 2}]
    expr {$a eq $b}
} -result 1
test bench-when-1 {a when string as a state} -body {
    strand::bench::state_of "A2&!B1&!C1&!D1"
} -result {A2 1 B1 0 C1 0 D1 0}
test bench-lib-1 {a missing library fails} -body {
    strand::bench::read_liberty /nonexistent/nokit.lib
} -returnCodes error -match glob -result {*no Liberty file*}
test bench-lib-2 {a garbled library fails} -setup {
    set f [file tempfile path strand_bench.lib]
    puts $f "library (x) \{\n cell (a) \{ area : ; \}\n\}"
    close $f
} -body {
    strand::bench::read_liberty $path
} -cleanup { file delete $path } -returnCodes error -match glob -result {*no value*}
test bench-lib-3 {a timing group missing a table fails} -setup {
    set f [file tempfile path strand_bench.lib]
    puts $f "library (x) \{\n cell (c) \{ pin (Y) \{ timing () \{ related_pin : \"A\";\n cell_rise (t) \{ index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.002\"); values (\"1, 2\", \"3, 4\"); \}\n\} \} \}\n\}"
    close $f
} -body {
    strand::bench::timing_groups [strand::bench::read_liberty $path]
} -cleanup { file delete $path } -returnCodes error -match glob -result {*has 0 cell_fall tables*}
test bench-lib-4 {a table of our form reads back} -setup {
    set f [file tempfile path strand_bench.lib]
    set tab "index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.002\"); values (\"1, 2\", \"3, 4\");"
    puts $f "library (x) \{\n cell (c) \{ pin (Y) \{ timing () \{ related_pin : \"A\"; when : \"!B\"; timing_sense : negative_unate;\n cell_rise (t) \{ $tab \}\n cell_fall (t) \{ $tab \}\n rise_transition (t) \{ $tab \}\n fall_transition (t) \{ $tab \}\n\} \} \}\n\}"
    close $f
} -body {
    set g [lindex [strand::bench::timing_groups [strand::bench::read_liberty $path]] 0]
    list [dict get $g cell] [dict get $g pin] [dict get $g related] [dict get $g when] [dict get $g index_2] [dict get $g cell_fall]
} -cleanup { file delete $path } -result {c Y A !B {0.001 0.002} {{1.0 2.0} {3.0 4.0}}}

# scope from the written library
# The committed 25 C library with ebufn_4's enable groups cut out.
proc without_enable {} {
    set f [open [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]]; set text [read $f]; close $f
    set out {}; set block {}; set in 0
    foreach line [split $text \n] {
        if {$line eq "            timing () \{"} { set in 1; set block {} }
        if {$in} {
            lappend block $line
            if {$line eq "            \}"} {
                set in 0
                if {![string match "*timing_type : three_state_enable;*" [join $block \n]]} { lappend out {*}$block }
            }
            continue
        }
        lappend out $line
    }
    set f [file tempfile path /tmp/strand_bench_scope.lib]
    puts -nonewline $f [join $out \n]
    close $f
    return $path
}
test bench-scope-1 {unseen names the enable group a library leaves out and judges the rest} -body {
    set path [without_enable]
    set lib [strand::bench::read_liberty $path]
    file delete $path
    set groups [lmap g [strand::bench::timing_groups $lib] {expr {[dict get $g cell] eq "sky130_fd_sc_hd__ebufn_4" ? $g : [continue]}}]
    set rec [lindex [strand::flow::logic sky130_fd_sc_hd__ebufn_4 [strand::corner::load tt_025C_1v80]] 0]
    list [strand::bench::absent [dict create sky130_fd_sc_hd__ebufn_4 $rec] $groups] \
        [lsort -unique [lmap g $groups {dict get $g type}]]
} -result {{{sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_enable negative_unate}} {combinational three_state_disable}}
test bench-scope-2 {paths leaves out the enable chain of a library without the enable arc, and names it} -body {
    set path [without_enable]
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    set kept [strand::paths::scope [strand::bench::read_liberty $path] $specs]
    file delete $path
    lmap {file spec chain} $kept {file tail $file}
} -output "paths: chain chain_enable.v left out, since the library has no sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_enable\n" -result {chain.v chain_ebufn.v}
test bench-scope-3 {the committed library keeps every chain} -body {
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    set kept [strand::paths::scope [strand::bench::read_liberty [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]] $specs]
    lmap {file spec chain} $kept {file tail $file}
} -result {chain.v chain_ebufn.v chain_enable.v}

# The committed 25 C rc library with fa_1's cell group cut out.
proc without_fa {} {
    set f [open [file join [strand::root] liberty rc tt_025C_1v80 strand_hd.lib]]; set text [read $f]; close $f
    set out {}; set in 0
    foreach line [split $text \n] {
        if {$line eq "    cell (\"sky130_fd_sc_hd__fa_1\") \{"} { set in 1 }
        if {$in} {
            if {$line eq "    \}"} { set in 0 }
            continue
        }
        lappend out $line
    }
    set f [file tempfile path /tmp/strand_bench_scope.lib]
    puts -nonewline $f [join $out \n]
    close $f
    return $path
}
test bench-scope-4 {on an rc library without fa_1, chain_short.v is timed instead of chain.v and the chains cross every cell} -setup {
    set lib [without_fa]
} -body {
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    set kept [strand::paths::scope [strand::bench::read_liberty $lib] $specs]
    strand::paths::crosses_all $lib [lmap {file spec chain} $kept {set chain}]
    lmap {file spec chain} $kept {file tail $file}
} -cleanup {
    file delete $lib
} -output "paths: chain chain.v left out, since the library has no cell sky130_fd_sc_hd__fa_1\n" -result {chain_short.v chain_ebufn.v chain_enable.v}
test bench-scope-4.1 {the committed rc libraries keep chain.v} -body {
    set specs {}
    foreach {file spec} $strand::paths::chains { lappend specs [file join [strand::root] sta $file] $spec }
    lmap corner {tt_025C_1v80 tt_100C_1v80} {
        set kept [strand::paths::scope [strand::bench::read_liberty [file join [strand::root] liberty rc $corner strand_hd.lib]] $specs]
        lmap {file spec chain} $kept {file tail $file}
    }
} -result {{chain.v chain_ebufn.v chain_enable.v} {chain.v chain_ebufn.v chain_enable.v}}
test bench-scope-5 {a chain that stands in for one that no chain before it is fails} -body {
    set specs [list [file join [strand::root] sta chain_short.v] {edges {rise fall} instead chain.v} \
        [file join [strand::root] sta chain.v] {edges {rise fall}}]
    strand::paths::scope [strand::bench::read_liberty [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]] $specs
} -returnCodes error -result {paths: chain chain_short.v stands in for chain.v, which no chain before it is}

test bench-judged-1 {STRAND_BENCH_CELLS=sample keeps the sample cells and names the rest; unset keeps all} -body {
    set cells {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}
    set had [info exists ::env(STRAND_BENCH_CELLS)]
    set ::env(STRAND_BENCH_CELLS) sample
    set kept [strand::bench::judged $cells]
    unset ::env(STRAND_BENCH_CELLS)
    set all [strand::bench::judged $cells]
    list $kept $all
} -result {{sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__inv_1} {sky130_fd_sc_hd__a2111oi_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1}} -output {judged on the sample cells alone (STRAND_BENCH_CELLS=sample): sky130_fd_sc_hd__a2111oi_1, sky130_fd_sc_hd__inv_1; not judged here: sky130_fd_sc_hd__fa_1
}

test bench-judged-2 {a garbled STRAND_BENCH_CELLS, and no sample cell among those given, fail} -body {
    set ::env(STRAND_BENCH_CELLS) nokit
    set a [catch {strand::bench::judged sky130_fd_sc_hd__inv_1} m1]
    set ::env(STRAND_BENCH_CELLS) sample
    set b [catch {strand::bench::judged sky130_fd_sc_hd__fa_1} m2]
    unset ::env(STRAND_BENCH_CELLS)
    list $a $m1 $b $m2
} -result {1 {bench: STRAND_BENCH_CELLS must be empty or sample, not 'nokit'} 1 {bench: none of sky130_fd_sc_hd__fa_1 is a sample cell}}

# flip-flops

source [file join $cases flop_records.tcl]
set flop_corner [strand::corner::load tt_025C_1v80]
set flop_tmps {}

# REC written alone into a fresh library, whose path is returned
proc flop_lib {rec} {
    set f [file tempfile path /tmp/strand_bench_flop.lib]
    close $f
    lappend ::flop_tmps $path
    strand::liberty::write $::flop_corner [list $rec] $path
    return $path
}

# the library PATH with MAP applied to its text, in a fresh file
proc flop_edit {path map} {
    set f [open $path]; set text [read $f]; close $f
    set f [file tempfile out /tmp/strand_bench_flop.lib]
    puts -nonewline $f [string map $map $text]
    close $f
    lappend ::flop_tmps $out
    return $out
}

# stdout capture
namespace eval bench_capture {
    namespace export initialize finalize write
    namespace ensemble create
    proc initialize {h mode} { return {initialize finalize write} }
    proc finalize {h} {}
    proc write {h data} { append ::bench_captured $data; return "" }
}

# Run SCRIPT at the caller's level. Returns its result and what it printed.
proc printed {script} {
    set ::bench_captured ""
    chan push stdout bench_capture
    try {
        set r [uplevel 1 $script]
    } finally {
        chan pop stdout
    }
    return [list $r $::bench_captured]
}

test bench-flop-1 {a flip-flop's rising_edge group reads as a delay group and its constraint groups come apart} -body {
    set lib [strand::bench::read_liberty [flop_lib [flop_record]]]
    set groups [strand::bench::timing_groups $lib constraints]
    set g [lindex $groups 0]
    list [llength $groups] [lmap k {pin related sense when type kinds} {dict get $g $k}] \
        [lmap c $constraints {list [dict get $c pin] [dict get $c related] [dict get $c type] [dict get $c kinds] [llength [dict get $c index_2]]}] \
        [dict get [lindex $constraints 0] fall_constraint] [expr {[strand::bench::timing_groups $lib] eq $groups}]
} -result {1 {Q CLK non_unate {} rising_edge {cell_rise cell_fall rise_transition fall_transition}} {{CLK CLK min_pulse_width {rise_constraint fall_constraint} 0} {D CLK setup_rising {rise_constraint fall_constraint} 3} {D CLK hold_rising {rise_constraint fall_constraint} 3}} {0.12 0.25 0.65} 1}

test bench-flop-2 {a timing_type neither delay nor constraint (recovery_rising) fails the reader and the unseen bench} -body {
    set path [flop_edit [flop_lib [flop_record]] {"timing_type : hold_rising;" "timing_type : recovery_rising;"}]
    set a [catch {strand::bench::timing_groups [strand::bench::read_liberty $path]} m1]
    set b [catch {strand::bench::unseen $flop_corner $path ""} m2]
    list $a $m1 $b $m2
} -result {1 {bench: sky130_fd_sc_hd__dfxtp_1 D timing from CLK "": timing_type recovery_rising is not read} 1 {bench: sky130_fd_sc_hd__dfxtp_1 D timing from CLK "": timing_type recovery_rising is not read}}

test bench-flop-3 {a table that its group's type does not hold fails, in a delay group and in a constraint group} -body {
    set path [flop_lib [flop_record]]
    set a [catch {strand::bench::timing_groups [strand::bench::read_liberty [flop_edit $path {"cell_rise (" "rise_constraint ("}]]} m1]
    set b [catch {strand::bench::timing_groups [strand::bench::read_liberty [flop_edit $path {"fall_constraint (" "cell_fall ("}]]} m2]
    list $a $m1 $b $m2
} -result {1 {bench: sky130_fd_sc_hd__dfxtp_1 Q timing from CLK "": table rise_constraint of a rising_edge group is not read} 1 {bench: sky130_fd_sc_hd__dfxtp_1 CLK min_pulse_width from CLK: table cell_fall of a constraint group is not read}}

# dfxtp_1's CLK to Q tables from the 2 x 2 starting grid, on the hand record with its made-up
# constraint tables and the measured max_capacitance
set strand::flow::failed [dict create]
source [file join $cases flop_clock.tcl]
set flop_code [catch {
    lassign [flop_clock_run $flop_corner] ff run
    dict merge [flop_record] [dict create tables [dict get $run tables] max_capacitance [dict get $run max_capacitance]]
} flop_real]

test bench-flop-4 {unseen names each constraint table and judges the CLK to Q tables of dfxtp_1 within the bound} -body {
    if {$flop_code} { error $flop_real }
    lassign [printed {strand::bench::unseen $flop_corner [flop_lib $flop_real] ""}] worst text
    set lines [split [string trimright $text \n] \n]
    set judged [lsearch -all -inline -glob $lines {unseen sky130_fd_sc_hd__dfxtp_1 CLK->Q rising_edge "" * of the bound}]
    list [lsearch -all -inline -glob $lines "unseen: *"] [llength $judged] \
        [lsort -unique [lmap l $judged {lindex $l 5}]] [expr {$worst <= 1.0}] [lindex $lines end]
} -match glob -result {{{unseen: constraint table not judged yet: sky130_fd_sc_hd__dfxtp_1 CLK min_pulse_width} {unseen: constraint table not judged yet: sky130_fd_sc_hd__dfxtp_1 D setup_rising} {unseen: constraint table not judged yet: sky130_fd_sc_hd__dfxtp_1 D hold_rising}} 12 {cell_fall cell_rise fall_transition rise_transition} 1 {worst_share = 0.*}}

# The entry bumped is the one with the largest bilinear weight at a drawn point. Where no drawn
# point weighs an entry by half or more, a point a tenth of the way into the entry's cell is
# passed in and judged instead.
test bench-flop-5 {a CLK to Q cell_rise entry made 20% larger is caught above the bound near it} -body {
    if {$flop_code} { error $flop_real }
    set t [lindex [dict get $flop_real tables] 0]
    set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
    set strand::bench::state $strand::bench::seed
    set near 0.0
    foreach p [strand::bench::unseen_points $i1 $i2] {
        lassign [interval_share $i1 [lindex $p 0]] i u
        lassign [interval_share $i2 [lindex $p 1]] j v
        foreach {di dj} {0 0 0 1 1 0 1 1} {
            set w [expr {($di ? $u : 1 - $u) * ($dj ? $v : 1 - $v)}]
            if {$w > $near} { set near $w; set at $p; set r [expr {$i + $di}]; set c [expr {$j + $dj}] }
        }
    }
    set extra {}
    if {$near < 0.5} {
        set at {}
        foreach index [list $i1 $i2] k [list $r $c] {
            set other [expr {$k < [llength $index] - 1 ? $k + 1 : $k - 1}]
            lappend at [expr {[lindex $index $k] + 0.1 * ([lindex $index $other] - [lindex $index $k])}]
        }
        set extra [list $at]
    }
    set rows [dict get $t cell_rise]
    lset rows $r $c [expr {1.2 * [lindex $rows $r $c]}]
    set rec [dict replace $flop_real tables [list [dict replace $t cell_rise $rows]]]
    lassign [printed {strand::bench::unseen $flop_corner [flop_lib $rec] "" $extra}] worst text
    set want [format "unseen sky130_fd_sc_hd__dfxtp_1 CLK->Q rising_edge \"\" cell_rise at slew %.5g ns, load %.5g pF: *" {*}$at]
    set line [lsearch -inline -glob [split $text \n] $want]
    list [regexp {([0-9.]+) of the bound$} $line -> share] [expr {$share > 1.0}] [expr {$worst == $share || abs($worst - $share) < 0.001}]
} -result {1 1 1}

# The entry bumped is the one the drawn points weigh least, so that the point passed in, a tenth
# of the way into the entry's cell, is what must catch it.
test bench-flop-7 {a CLK to Q cell_rise entry made 20% larger is caught above the bound at a point passed in} -body {
    if {$flop_code} { error $flop_real }
    set t [lindex [dict get $flop_real tables] 0]
    set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
    set strand::bench::state $strand::bench::seed
    set weight [dict create]
    foreach p [strand::bench::unseen_points $i1 $i2] {
        lassign [interval_share $i1 [lindex $p 0]] i u
        lassign [interval_share $i2 [lindex $p 1]] j v
        foreach {di dj} {0 0 0 1 1 0 1 1} {
            set key [list [expr {$i + $di}] [expr {$j + $dj}]]
            set w [expr {($di ? $u : 1 - $u) * ($dj ? $v : 1 - $v)}]
            if {![dict exists $weight $key] || [dict get $weight $key] < $w} { dict set weight $key $w }
        }
    }
    set least 2.0
    for {set r 0} {$r < [llength $i1]} {incr r} {
        for {set c 0} {$c < [llength $i2]} {incr c} {
            set w [expr {[dict exists $weight [list $r $c]] ? [dict get $weight [list $r $c]] : 0.0}]
            if {$w < $least} { set least $w; set entry [list $r $c] }
        }
    }
    lassign $entry r c
    set at {}
    foreach index [list $i1 $i2] k $entry {
        set other [expr {$k < [llength $index] - 1 ? $k + 1 : $k - 1}]
        lappend at [expr {[lindex $index $k] + 0.1 * ([lindex $index $other] - [lindex $index $k])}]
    }
    set rows [dict get $t cell_rise]
    lset rows $r $c [expr {1.2 * [lindex $rows $r $c]}]
    set rec [dict replace $flop_real tables [list [dict replace $t cell_rise $rows]]]
    lassign [printed {strand::bench::unseen $flop_corner [flop_lib $rec] "" [list $at]}] worst text
    set want [format "unseen sky130_fd_sc_hd__dfxtp_1 CLK->Q rising_edge \"\" cell_rise at slew %.5g ns, load %.5g pF: *" {*}$at]
    set line [lsearch -inline -glob [split $text \n] $want]
    list [regexp {([0-9.]+) of the bound$} $line -> share] [expr {$share > 1.0}]
} -result {1 1}

test bench-flop-6 {unseen names the clock-to-output and constraint arcs of a flip-flop that the library leaves out} -body {
    if {$flop_code} { error $flop_real }
    set lib [strand::bench::read_liberty [flop_lib [dict replace [flop_record] constraint_tables {}]]]
    set groups [strand::bench::timing_groups $lib constraints]
    set none [strand::bench::absent [dict create sky130_fd_sc_hd__dfxtp_1 $ff] $groups $constraints]
    list $none [strand::bench::absent [dict create sky130_fd_sc_hd__dfxtp_1 $ff] {} {}]
} -result {{{sky130_fd_sc_hd__dfxtp_1 CLK->D setup_rising} {sky130_fd_sc_hd__dfxtp_1 CLK->D hold_rising} {sky130_fd_sc_hd__dfxtp_1 CLK->CLK min_pulse_width}} {{sky130_fd_sc_hd__dfxtp_1 CLK->Q rising_edge non_unate} {sky130_fd_sc_hd__dfxtp_1 CLK->D setup_rising} {sky130_fd_sc_hd__dfxtp_1 CLK->D hold_rising} {sky130_fd_sc_hd__dfxtp_1 CLK->CLK min_pulse_width}}}

# paths_hand.lib with the hand dfxtp_1 added, its voltage maps and templates with it
proc hand_with_flop {} {
    set f [open [flop_lib [flop_record]]]; set flop [read $f]; close $f
    set f [open [file join $::cases paths_hand.lib]]; set hand [read $f]; close $f
    set body [string range $flop [string first "    voltage_map" $flop] [expr {[string last "\}" $flop] - 1}]]
    set f [file tempfile path /tmp/strand_bench_flop.lib]
    puts -nonewline $f "[string range $hand 0 [expr {[string last "\}" $hand] - 1}]]$body\}\n"
    close $f
    lappend ::flop_tmps $path
    return $path
}

test bench-flop-paths-1 {the paths bench times its chain on a library that also holds a flip-flop, and names the flip-flop} -body {
    set w [strand::paths::run [hand_with_flop] $flop_corner [dict get [strand::corner::kit] spice] \
        -chain [file join $cases paths_chain3.v] -slews {0.15} -loads {0.005}]
    string is double -strict $w
} -match glob -output {paths: sky130_fd_sc_hd__dfxtp_1 holds storage, so no chain crosses it and it is not timed
paths: paths_chain3.v, input rise, slew 0.15 ns, load 0.005 pF: sta 0.* ns, ngspice 0.* ns, error *%
paths: paths_chain3.v, input fall, slew 0.15 ns, load 0.005 pF: sta 0.* ns, ngspice 0.* ns, error *%
worst_error_pct = *
} -result 1

foreach f $flop_tmps { file delete $f }
cleanupTests
