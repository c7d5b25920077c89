lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set corner [strand::corner::load tt_025C_1v80]

# a job's result from steps {pass offset ?delay?}, offsets in ps
proc result {steps {bracket 1}} {
    set list {}
    set k 0
    foreach st $steps {
        lassign $st pass t d
        lappend list [list $k $pass [expr {$t * 1e-12}] [expr {$d eq "" ? "" : $d}]]
        incr k
    }
    set pass [lmap st $list {expr {[lindex $st 1] ? [lindex $st 2] : [continue]}}]
    set fail [lmap st $list {expr {[lindex $st 1] ? [continue] : [lindex $st 2]}}]
    set value [expr {[llength $pass] ? [tcl::mathfunc::min {*}$pass] : 0}]
    set lo [expr {[llength $fail] ? [tcl::mathfunc::max {*}$fail] : 0}]
    return [dict create ref 1e-10 bracket $bracket value $value lo $lo steps $list]
}

# A stand-in pass function: by default the criterion passes from 37.3 ps up. The bisection
# below follows the deck's own, the ends first, widened once to 1.5 ns either side where they do
# not pass and fail, so its steps are what a deck with that outcome prints.
proc bisect {lo hi res {pass {$t >= 37.3}}} {
    set steps {}
    foreach t [list $hi $lo] { lappend steps [list [expr $pass] $t 1e-10] }
    if {![lindex $steps 0 0] || [lindex $steps 1 0]} {
        set hi 1500; set lo -1500
        foreach t [list $hi $lo] { lappend steps [list [expr $pass] $t 1e-10] }
    }
    while {$hi - $lo > $res} {
        set t [expr {($lo + $hi) / 2.0}]
        set p [expr $pass]
        lappend steps [list $p $t 1e-10]
        if {$p} { set hi $t } else { set lo $t }
    }
    return $steps
}

test constraint-judge-1 {a bracket stopped within 0.25 ps gives the least passing offset} -body {
    set v [strand::constraint::judge stand-in [result [bisect -1500 1500 0.25]] 0.25e-12]
    list [expr {$v * 1e3 >= 37.3}] [expr {$v * 1e3 - 37.3 <= 0.25}]
} -result {1 1}

test constraint-judge-2 {a bracket 0.3 ps wide fails the 0.25 ps search} -body {
    strand::constraint::judge stand-in [result {{1 37.6} {0 -1500} {0 37.3}}] 0.25e-12
} -returnCodes error -match glob -result {*bracket stopped 0.3 ps wide*}

test constraint-judge-3 {ends that do not bracket fail, naming both ends} -body {
    strand::constraint::judge stand-in [result {{1 200} {1 -200} {1 1500} {1 -1500}} 0] 0.25e-12
} -returnCodes error -match glob -result {*do not pass and fail (pass at 200 ps, pass at -200 ps, pass at 1500 ps, pass at -1500 ps)*}

test constraint-judge-4 {a pass below a failure is reported, not hidden} -body {
    # Passes from 37.3 ps but fails again from 500 to 700 ps, so the near bracket's upper end
    # fails, the widened bracket passes at 1.5 ns, and the bisection converges near 37.3 ps.
    strand::constraint::judge stand-in [result [bisect -200 600 0.25 {$t >= 37.3 && ($t < 500 || $t >= 700)}]] 0.25e-12
} -returnCodes error -match glob -result {*not monotone*}

test constraint-judge-5 {a written value with no passing step at it fails} -body {
    set r [result [bisect -1500 1500 0.25]]
    dict set r value [expr {[dict get $r value] + 0.05e-12}]
    strand::constraint::judge stand-in $r 0.25e-12
} -returnCodes error -match glob -result {*no step passed at the written value*}

test constraint-judge-6 {a missing result key fails} -body {
    strand::constraint::judge stand-in [dict remove [result [bisect -1500 1500 0.25]] lo] 0.25e-12
} -returnCodes error -match glob -result {*has no lo*}

# step lines

test constraint-parse-1 {P and F lines parse into steps, F with or without a delay, and survive the cache} -body {
    set out "R j0 ref = 1.6e-10\nP j0 0 = 1.5e-9 1.68e-10\nF j0 1 = -1.5e-9\nF j0 2 = 3.5e-11 1.9e-10\nR j0 bracket = 1\nR j0 value = 1.5e-9\nR j0 lo = 3.5e-11"
    set r [strand::runner::parse $out [dict create j0 {ref bracket value lo}] 0 0 1]
    set key [string repeat 0 63]1
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strand_constraint_cache_[pid]]
    set ::env(STRAND_CACHE) $dir
    strand::runner::cache_put $key $r
    set again [strand::runner::parse [strand::runner::cache_get $key] [dict create j0 {ref bracket value lo}] 0 0 1]
    unset ::env(STRAND_CACHE)
    file delete -force $dir
    list [dict get $r j0 steps] [expr {$again eq $r}]
} -result {{{0 1 1.5e-9 1.68e-10} {1 0 -1.5e-9 {}} {2 0 3.5e-11 1.9e-10}} 1}

test constraint-parse-2 {a step line outside a constraint deck fails} -body {
    strand::runner::parse "P j0 0 = 1e-9 1e-10\nR j0 ref = 1" [dict create j0 ref] 0 0 0
} -returnCodes error -match glob -result {*unexpected output: P j0*}

test constraint-parse-3 {a passing step without its delay, a step out of order and a job without steps fail} -body {
    set jobs [dict create j0 ref]
    list [catch {strand::runner::parse "P j0 0 = 1e-9\nR j0 ref = 1" $jobs 0 0 1} a] $a \
        [catch {strand::runner::parse "F j0 1 = 1e-9\nR j0 ref = 1" $jobs 0 0 1} b] $b \
        [catch {strand::runner::parse "R j0 ref = 1" $jobs 0 0 1} c] $c
} -result {1 {line 1: job j0: passing step 0 has no delay} 1 {line 1: job j0: step 1 follows 0 steps} 1 {job j0: no search step}}

# interpolation

test constraint-interp-1 {a constraint table interpolates bilinearly off the grid and in the last interval} -body {
    set i1 {0.01 0.1 0.5}; set i2 {0.01 0.2 1.0}
    set t {{1 2 4} {3 5 9} {6 10 17}}
    # off the grid in both axes, first intervals: u = 0.5, v = 0.5
    set a [strand::constraint::interpolate $i1 $i2 $t 0.055 0.105]
    # last interval of both: u = 0.25, v = 0.75
    set b [strand::constraint::interpolate $i1 $i2 $t 0.2 0.8]
    list $a $b
} -result {2.75 9.8125}

test constraint-interp-2 {a one-axis table interpolates linearly, in the last interval too} -body {
    set i1 {0.01 0.1 0.5 1.5}
    set t {{0.1} {0.2} {0.5} {0.9}}
    list [strand::constraint::interpolate $i1 {} $t 0.055 {}] [strand::constraint::interpolate $i1 {} $t 1.25 {}]
} -result {0.15 0.8}

# chains

proc flop {cell} {
    global corner
    return [lindex [strand::flow::sequential_records [list sky130_fd_sc_hd__$cell] $corner] 0]
}

test constraint-chains-1 {dfxtp_1: setup and hold of D each edge, and the pulse widths of each Q edge at both clock levels} -body {
    set rec [flop dfxtp_1]
    lmap c [strand::constraint::chains $rec] {
        list [dict get $c type] [dict get $c pin] [dict get $c kind] [dict get $c captured] [dict get $c level] [dict get $c stored]
    }
} -result {{setup_rising D rise_constraint 1 0 0} {setup_rising D fall_constraint 0 0 1} {hold_rising D rise_constraint 0 0 1} {hold_rising D fall_constraint 1 0 0} {min_pulse_width CLK rise_constraint 1 0 0} {min_pulse_width CLK rise_constraint 0 0 1} {min_pulse_width CLK fall_constraint 1 1 0} {min_pulse_width CLK fall_constraint 0 1 1}}

test constraint-chains-2 {sdfxtp_1: SCE's chains take the states with D and SCD apart} -body {
    set rec [flop sdfxtp_1]
    lmap c [strand::constraint::chains $rec] {
        if {[dict get $c pin] ne "SCE" || [dict get $c type] ne "setup_rising"} continue
        list [dict get $c kind] [dict get $c side] [dict get $c captured]
    }
} -result {{rise_constraint {D 0 SCD 1} 1} {rise_constraint {D 1 SCD 0} 0} {fall_constraint {D 0 SCD 1} 0} {fall_constraint {D 1 SCD 0} 1}}

# the deck on dfxtp_1 at one point

proc setup_chain {} {
    set rec [flop dfxtp_1]
    return [list $rec [lindex [strand::constraint::chains $rec] 0]]
}

proc setup_value {} {
    global corner
    lassign [setup_chain] rec chain
    set d [strand::constraint::deck $rec $corner $chain [list [dict create point {0.05 0.1} centre "" res 0.25e-12]] "test setup"]
    set r [lindex [strand::runner::run [list $d] -label test] 0]
    return [list $d $r [strand::constraint::judge "test setup" [dict get $r j0] 0.25e-12]]
}

# A stand-in runner that fails each deck whose text matches PATTERN with the message MSG and
# answers every other deck with one passing search of 5 ps. It keeps each call's deck texts.
proc retry_runner {pattern msg} {
    set ::retry_calls {}
    rename ::strand::runner::run ::retry_saved_run
    proc ::strand::runner::run {decks args} [string map [list @PATTERN@ $pattern @MSG@ $msg] {
        lappend ::retry_calls [lmap d $decks {dict get $d text}]
        lmap d $decks {
            if {[regexp {@PATTERN@} [dict get $d text]]} { dict create __error__ {@MSG@} } else {
                dict create j0 [dict create ref 3e-10 bracket 1 value 5e-12 lo 4.75e-12 \
                    steps {{0 1 2e-10 3e-10} {1 0 -2e-10 {}} {2 0 4.75e-12 3e-10} {3 1 5e-12 3e-10}}]
            }
        }
    }]
}
proc retry_restore {} {
    rename ::strand::runner::run {}
    rename ::retry_saved_run ::strand::runner::run
}

test constraint-retry-1 {a deck that ngspice gave up on runs once more with each step checked to its stop, and its result is used} -setup {
    lassign [setup_chain] rec chain
    retry_runner {3 \* \$refv\nlet k = 0\n(?!.*let tend)} "deck x failed: line 9: doAnalyses: TRAN:  Timestep too small; time = 7.14013e-09"
} -body {
    set values [dict create]
    strand::constraint::measure $rec $corner [list $chain] [list [list 0 [list [dict create point {0.05 0.1} centre "" res 0.25e-12]] "test"]] test values
    set first [lindex $::retry_calls 0 0]
    set again [lindex $::retry_calls 1 0]
    set check {( *)tran 5e-12 \$&stop\n\1let tend = time\[length\(time\) - 1\]\n\1if tend < \$&stop - 1e-15\n\1  echo "X j0 \$&k = \$&tend"\n\1end\n}
    list [llength $::retry_calls] [regexp {let tend} $first] [regexp -all $check $again] [regexp -all {tran 5e-12 \$&stop\n} $again] \
        [string equal [regsub -all {( *)let tend[^\n]*\n *if tend[^\n]*\n *echo "X[^\n]*\n *end\n} $again ""] $first] [dict get $values 0]
} -cleanup { retry_restore } -result {2 0 5 5 1 {{0.05 0.1} 0.005}}

test constraint-retry-2 {any other deck failure leaves the cell out at once, and nothing runs again} -setup {
    lassign [setup_chain] rec chain
    retry_runner {refv} "deck x failed: line 9: unexpected output: stand-in fault"
} -body {
    set values [dict create]
    set code [catch {strand::constraint::measure $rec $corner [list $chain] [list [list 0 [list [dict create point {0.05 0.1} centre "" res 0.25e-12]] "test"]] test values} msg opts]
    list $code [lrange [dict get $opts -errorcode] 0 1] [dict keys [lindex [dict get $opts -errorcode] 2]] $msg [llength $::retry_calls]
} -cleanup { retry_restore } -result {1 {STRAND CELLS} sky130_fd_sc_hd__dfxtp_1 {deck x failed: line 9: unexpected output: stand-in fault} 1}

test constraint-retry-3 {the retried deck failing again leaves the cell out} -setup {
    lassign [setup_chain] rec chain
    retry_runner {refv} "deck x failed: line 9: doAnalyses: TRAN:  Timestep too small; time = 7.14013e-09"
} -body {
    set values [dict create]
    set code [catch {strand::constraint::measure $rec $corner [list $chain] [list [list 0 [list [dict create point {0.05 0.1} centre "" res 0.25e-12]] "test"]] test values} msg opts]
    list $code [llength $::retry_calls]
} -cleanup { retry_restore } -result {1 2}

test constraint-parse-3 {a checked deck takes ngspice giving up on a last step, fails on a step that ended short, and an unchecked deck takes neither} -body {
    set out "P j0 0 = 1e-10 2.9e-10\nF j0 1 = -1e-10\nR j0 ref = 2.9e-10\nR j0 bracket = 1\nR j0 value = 1e-10\nR j0 lo = -1e-10\n"
    set gave "doAnalyses: TRAN:  Timestep too small; time = 7.14013e-09, timestep = 6.25e-24: trouble with node \"vi_sce#branch\"\ntran simulation(s) aborted\n"
    set jobs {j0 {ref bracket value lo}}
    set a [dict get [strand::runner::parse "$out$gave" $jobs 0 0 1 1] j0 value]
    set b [catch {strand::runner::parse "${out}X j0 1 = 3.1e-09\n$gave" $jobs 0 0 1 1} m1]
    set c [catch {strand::runner::parse "$out$gave" $jobs 0 0 1 0} m2]
    set d [catch {strand::runner::parse "${out}X j0 1 = 3.1e-09\n" $jobs 0 0 1 0} m3]
    list $a $b $m1 $c [string match "*Timestep too small*" $m2] $d
} -result {1e-10 1 {line 7: job j0: step 1 ended at 3.1e-09 s, short of its stop} 1 1 1}

test constraint-deck-1 {dfxtp_1 setup of D rising: the written value captures within the pushout, 1 ps short fails} -body {
    lassign [setup_chain] rec chain
    lassign [setup_value] d r v
    set sw [strand::constraint::sweep_deck $rec $corner $chain {0.05 0.1} [list [expr {$v * 1e-9}] [expr {$v * 1e-9 - 1e-12}]] "test check"]
    set s [lindex [strand::runner::run [list $sw] -label test] 0]
    set st [dict get $s s steps]
    list [lindex $st 0 1] [expr {[lindex $st 0 3] <= 1.10 * [dict get $s s ref]}] [lindex $st 1 1]
} -result {1 1 0}

test constraint-deck-2 {the failing end and failing steps parse whole and are cached} -body {
    lassign [setup_value] d r v
    set key [strand::runner::sha256 [strand::runner::keyed [dict get $d text]]]
    set cached [strand::runner::parse [strand::runner::cache_get $key] [dict get $d jobs] 0 0 1]
    set fails [llength [lmap st [dict get $r j0 steps] {expr {[lindex $st 1] ? [continue] : $st}}]]
    list [expr {$fails >= 2}] [expr {[lindex [dict get $r j0 steps] 1 1] == 0}] [expr {$cached eq $r}]
} -result {1 1 1}

test constraint-deck-3 {a step that captures but whose delay measurement fails still fails the deck} -body {
    lassign [setup_value] d r v
    # The delay's target is put above VDD, so the measurement fails on a capture.
    set text [string map {"targ v(q) val=0.9 rise=1" "targ v(q) val=2.5 rise=1"} [dict get $d text]]
    strand::runner::run [list [dict replace $d text $text]] -label test -nocache 1
} -returnCodes error -match glob -result {*failed*}

# A plain sweep of the data offset in 2 ps steps in a deck of its own, 20 ps either side of the
# search's value. A swapped edge or a factor of 2 puts its first pass far from the value.
test constraint-deck-4 {a sweep in 2 ps steps first passes within 2 ps of the search's setup} -body {
    lassign [setup_chain] rec chain
    lassign [setup_value] d r v
    set offsets {}
    for {set k -10} {$k <= 10} {incr k} { lappend offsets [expr {$v * 1e-9 + $k * 2e-12}] }
    set sw [strand::constraint::sweep_deck $rec $corner $chain {0.05 0.1} $offsets "test sweep"]
    set s [lindex [strand::runner::run [list $sw] -label test] 0]
    set first ""
    foreach st [dict get $s s steps] { if {[lindex $st 1]} { set first [lindex $st 2]; break } }
    list [expr {$first ne ""}] [expr {abs($first - $v * 1e-9) <= 2e-12}] [expr {abs([dict get $s s ref] - [dict get $r j0 ref]) < 1e-15}]
} -result {1 1 1}

test constraint-deck-5 {a clock pulse narrower than its ramp runs as a triangle, and fails at 20 ps} -body {
    set rec [flop dfxtp_1]
    set chain [lindex [strand::constraint::chains $rec] 4]
    set sw [strand::constraint::sweep_deck $rec $corner $chain {0.3 {}} {20e-12} "test narrow pulse"]
    set s [lindex [strand::runner::run [list $sw] -label test] 0]
    list [dict get $chain type] [lindex [dict get $s s steps] 0 1]
} -result {min_pulse_width 0}

# At tt_100C_1v80 a probe of dfxtp_1's hold of D falling, at a CLK transition of 0.196 ns and a
# D transition of 0.053 ns, stopped 25 ps high when its stay check started where Q first reached
# the band and so read the band's edge itself.
test constraint-deck-6 {a probe search agrees with a 2 ps sweep where the stay check once misread the band's edge} -body {
    set c100 [strand::corner::load tt_100C_1v80]
    set rec [lindex [strand::flow::sequential_records {sky130_fd_sc_hd__dfxtp_1} $c100] 0]
    set chain [lindex [strand::constraint::chains $rec] 3]
    set x1 [expr {(0.16772186856171953 + 0.22501641004750262) / 2}]
    set x2 0.05313292845913055
    set d [strand::constraint::deck $rec $c100 $chain [list [dict create point [list $x1 $x2] centre -1.865e-11 res 1e-12]] "test probe"]
    set r [lindex [strand::runner::run [list $d] -label test] 0]
    set v [strand::constraint::judge "test probe" [dict get $r j0] 1e-12]
    set offsets {}
    for {set k -12} {$k <= 12} {incr k} { lappend offsets [expr {$v * 1e-9 + $k * 2e-12}] }
    set sw [strand::constraint::sweep_deck $rec $c100 $chain [list $x1 $x2] $offsets "test probe sweep"]
    set s [lindex [strand::runner::run [list $sw] -label test] 0]
    set first ""
    foreach st [dict get $s s steps] { if {[lindex $st 1]} { set first [lindex $st 2]; break } }
    set late [lmap st [dict get $s s steps] {expr {[lindex $st 1] || [lindex $st 2] < $first ? [continue] : [lindex $st 2]}}]
    list [dict get $chain type] [dict get $chain kind] [expr {abs($first - $v * 1e-9) <= 2e-12}] $late
} -result {hold_rising fall_constraint 1 {}}

cleanupTests
