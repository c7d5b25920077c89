lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set corner [strand::corner::load tt_025C_1v80]
set env(STRAND_QUIET) 1

# the parser on recorded output
set good "Note: Compatibility modes selected: hs a\n\nCircuit: * t\n\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 2220\ntpf                 =  3.856792e-11 targ=  1.760679e-10 trig=  1.375000e-10\nR j1 tpf = 3.85679E-11\nngspice-45 done\n"
test runner-parse-1 {a clean output parses} -body {
    strand::runner::parse $good {j1 tpf}
} -result {j1 {tpf 3.85679e-11}}
test runner-parse-2 {an unknown line fails} -body {
    strand::runner::parse "$good\nWarning: something new\n" {j1 tpf}
} -returnCodes error -match glob -result {*unexpected output: Warning: something new*}
test runner-parse-3 {a missing job fails} -body {
    strand::runner::parse $good {j1 tpf j2 tpf}
} -returnCodes error -match glob -result {job j2: no result tpf}
test runner-parse-4 {a failed .meas fails (empty value and the error lines)} -body {
    set out "Error: measure  tpx  trig(TRIG) : out of interval\n meas tran tpx trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1 failed!\nError: &tpx: no such variable.\nR j1 tpx = \n"
    list [catch {strand::runner::parse $out {j1 tpx}} e] $e
} -match glob -result {1 {*unexpected output: Error: measure*}}
test runner-parse-5 {an empty value alone fails} -body {
    strand::runner::parse "R j1 tpx = \n" {j1 tpx}
} -returnCodes error -match glob -result {*no value*}
test runner-parse-6 {Timestep too small fails} -body {
    strand::runner::parse "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node \"y\"\nR j1 tpf = 1e-11\n" {j1 tpf}
} -returnCodes error -match glob -result {*Timestep too small*}
test runner-parse-7 {a non-zero exit fails} -body {
    strand::runner::parse $good {j1 tpf} 1
} -returnCodes error -match glob -result {*exited with status 1*}
test runner-parse-8 {a result for an unknown job fails} -body {
    strand::runner::parse "R j9 tpf = 1e-11\n" {j1 tpf}
} -returnCodes error -match glob -result {*unknown job j9*}

test runner-partial-1 {a deck failed by one job's measurement keeps its other complete jobs} -body {
    set out "R j1 tpf = 1e-11\nError: measure  tpx  trig(TRIG) : out of interval\n meas tran tpx trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1 failed!\nError: &tpx: no such variable.\nR j2 tpx = \n"
    strand::runner::partial $out {j1 tpf j2 tpx} 0
} -result {j1 {tpf 1e-11}}
test runner-partial-2 {a deck with an unknown line keeps no job} -body {
    strand::runner::partial "R j1 tpf = 1e-11\nWarning: something new\n" {j1 tpf} 0
} -result {}
test runner-partial-3 {a deck that exited non-zero keeps no job} -body {
    strand::runner::partial "R j1 tpf = 1e-11\n" {j1 tpf} 1
} -result {}
test runner-partial-4 {a deck with Timestep too small keeps no job} -body {
    strand::runner::partial "R j1 tpf = 1e-11\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n" {j1 tpf} 0
} -result {}
test runner-parse-9 {the stop breakpoint's notes parse, numbered below and above 10} -body {
    strand::runner::parse "5 : condition met: stop  when v(cout) > 1.782\n11: condition met: stop  when v(cout) < 0.018\ndoAnalyses: pause requested\ntran simulation interrupted\nR j1 tpf = 1e-11\n" {j1 tpf}
} -result {j1 {tpf 1e-11}}

test runner-tagged-1 {a tagged deck records a measurement that did not trigger, with ngspice's reason, and keeps the other job} -body {
    set out "Error: measure  cr  trig(TARG) : out of interval\n meas tran cr trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1 failed!\nR j1 notrigger = cr\nR j1 tr = 2e-11\nR j2 cr = 1e-11\nR j2 tr = 3e-11\n"
    strand::runner::parse $out {j1 {cr tr} j2 {cr tr}} 0 1
} -result {j1 {notrigger {cr {Error: measure  cr  trig(TARG) : out of interval}} tr 2e-11} j2 {cr 1e-11 tr 3e-11}}
test runner-tagged-2 {the same output fails in a deck that is not tagged} -body {
    set out "Error: measure  cr  trig(TARG) : out of interval\nR j1 notrigger = cr\nR j1 tr = 2e-11\n"
    strand::runner::parse $out {j1 {cr tr}}
} -returnCodes error -match glob -result {*unexpected output: Error: measure*}
test runner-tagged-3 {a notrigger line with no reason before it, or for an unknown measurement, fails} -body {
    list [catch {strand::runner::parse "R j1 notrigger = cr\n" {j1 {cr tr}} 0 1} a] $a \
        [catch {strand::runner::parse "Error: measure  cx  trig(TARG) : out of interval\nR j1 notrigger = cx\n" {j1 {cr tr}} 0 1} b] $b
} -result {1 {line 1: job j1: cr did not trigger and ngspice gave no reason} 1 {line 2: job j1: unknown measurement cx did not trigger}}

# templates
test runner-template-1 {a placeholder left unfilled fails} -body {
    strand::runner::template arc_tran.sp {CELL x}
} -returnCodes error -match glob -result {*placeholder @*@ not filled*}

# cache key
set inv [strand::netlist::read sky130_fd_sc_hd__inv_1 [dict get [strand::corner::kit] spice]]
proc inv_deck {text c {extra ""}} {
    return "* runner test inverter\n[strand::runner::modelcard $::corner]\n$text\n.temp 25\n.option noinit\nVDD vdd 0 1.8\nVA a 0 PWL(0 0 100p 0 175p 1.8 1100p 1.8 1175p 0)\nX1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nCL y 0 $c\n.control\nset norefvalue\nsave v(a) v(y)\ntran 1p 2.2n\nmeas tran tpf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n$extra\necho \"R j1 tpf = \$&tpf\"\ndestroy all\nquit\n.endc\n.end\n"
}
test runner-key-1 {the key changes when one value of the inlined netlist changes (DR-10)} -body {
    set t [dict get $inv text]
    set t2 [string map {w=650000u w=660000u} $t]
    expr {[strand::runner::sha256 [strand::runner::keyed [inv_deck $t 5f]]] ne [strand::runner::sha256 [strand::runner::keyed [inv_deck $t2 5f]]]}
} -result 1
test runner-key-2 {the keyed deck names no path of the project, so a copy hits the same key (DR-10)} -setup {
    set copy [file join [file dirname [strand::root]] strand_copy_[pid]]
    file mkdir $copy
    file copy [file join [strand::root] tcl] [file join [strand::root] decks] $copy
} -body {
    set k1 [strand::runner::sha256 [strand::runner::keyed [inv_deck [dict get $inv text] 5f]]]
    # same deck from a copy, in another process
    set script "lappend auto_path [list [file join $copy tcl]]; package require strand; puts \[strand::runner::sha256 \[strand::runner::keyed [list [inv_deck [dict get $inv text] 5f]]\]\]"
    set k2 [exec tclsh << $script]
    list [expr {$k1 eq $k2}] [string match *[strand::root]* [strand::runner::keyed [inv_deck [dict get $inv text] 5f]]]
} -cleanup { file delete -force $copy } -result {1 0}
test runner-key-3 {the key changes when a model file changes in place (review of the plan, case 2)} -setup {
    set dir [file join [file dirname [strand::root]] strand_models_[pid]]
    file mkdir $dir
    set f [open $dir/top.lib w]; puts $f "* models\n.lib tt\n.include part.spice\n.endl tt"; close $f
    set f [open $dir/part.spice w]; puts $f "* part\n.param a=1"; close $f
} -body {
    set c [dict create models $dir/top.lib section tt]
    set deck "* t\n[strand::runner::modelcard $c]\n.end\n"
    set k1 [strand::runner::sha256 [strand::runner::keyed $deck]]
    after 1100
    set f [open $dir/part.spice w]; puts $f "* part\n.param a=2"; close $f
    set k2 [strand::runner::sha256 [strand::runner::keyed $deck]]
    expr {$k1 ne $k2}
} -cleanup { file delete -force $dir } -result 1
test runner-key-4 {a model file that cannot be read fails} -body {
    strand::runner::keyed "* t\n.include /nonexistent/nokit/models.spice\n.end\n"
} -returnCodes error -match glob -result {*cannot be read*}

# runs and the cache
test runner-run-1 {a good deck runs and is then served from the cache; a failed one is not stored} -setup {
    set cache [file join [file dirname [strand::root]] strand_cache_[pid]]
    set env(STRAND_CACHE) $cache
} -body {
    set good [dict create name good text [inv_deck [dict get $inv text] 5f] jobs {j1 tpf}]
    set bad [dict create name bad text [inv_deck [dict get $inv text] 5f "meas tran tpx trig v(a) val=0.9 rise=3 targ v(y) val=0.9 fall=1\necho \"R j1 tpx = \$&tpx\""] jobs {j1 {tpf tpx}}]
    set r [strand::runner::run [list $good $bad] -tolerant 1]
    set files [glob -nocomplain -directory $cache */*]
    set badkey [strand::runner::sha256 [strand::runner::keyed [dict get $bad text]]]
    set before [dict get [strand::runner::stats] cached]
    set r2 [strand::runner::run [list $good]]
    list [expr {[dict get [lindex $r 0] j1 tpf] > 1e-11 && [dict get [lindex $r 0] j1 tpf] < 1e-10}] \
        [dict exists [lindex $r 1] __error__] [llength $files] \
        [file exists [strand::runner::cache_path $badkey]] \
        [expr {[dict get [strand::runner::stats] cached] - $before}] [expr {[lindex $r2 0] eq [lindex $r 0]}]
} -cleanup { file delete -force $cache; unset env(STRAND_CACHE) } -result {1 1 1 0 1 1}
test runner-run-2 {a failed deck raises an error naming it} -setup {
    set cache [file join [file dirname [strand::root]] strand_cache_[pid]]
    set env(STRAND_CACHE) $cache
} -body {
    strand::runner::run [list [dict create name bad text [inv_deck [dict get $inv text] 7f "tran 1p 2.2n\nstop_here_unknown_command"] jobs {j1 tpf}]]
} -cleanup { file delete -force $cache; unset env(STRAND_CACHE) } -returnCodes error -match glob -result {*deck bad failed*}

test runner-run-3 {-nocache runs the deck again and stores nothing} -setup {
    set cache [file join [file dirname [strand::root]] strand_cache_[pid]]
    set env(STRAND_CACHE) $cache
} -body {
    set good [dict create name good text [inv_deck [dict get $inv text] 6f] jobs {j1 tpf}]
    set before [dict get [strand::runner::stats] decks]
    strand::runner::run [list $good] -nocache 1
    list [expr {[dict get [strand::runner::stats] decks] - $before}] [llength [glob -nocomplain -directory $cache */*]]
} -cleanup { file delete -force $cache; unset env(STRAND_CACHE) } -result {1 0}

# one large deck under a memory limit
test runner-memory-1 {300 transients with save and destroy all stay under 300 MB of address space} -setup {
    set cache [file join [file dirname [strand::root]] strand_cache_[pid]]
    set env(STRAND_CACHE) $cache
} -body {
    set jobs ""
    set names [dict create]
    for {set i 0} {$i < 300} {incr i} {
        append jobs "alter CL = [expr {1 + $i % 50}]f\ntran 1p 2.2n\nmeas tran tpf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\necho \"R j$i tpf = \$&tpf\"\ndestroy all\n"
        dict set names j$i tpf
    }
    set text [string map [list "tran 1p 2.2n\nmeas tran tpf trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n\necho \"R j1 tpf = \$&tpf\"\ndestroy all\n" $jobs] [inv_deck [dict get $inv text] 5f]]
    # The limit must hold for the ngspice worker, so a shell wrapper runs it under ulimit -v.
    set keep [auto_execok ngspice]
    set dir [file join $cache bin]
    file mkdir $dir
    set f [open $dir/ngspice w]; puts $f "#!/bin/sh\nulimit -v 307200\nexec [lindex $keep 0] \"\$@\""; close $f
    file attributes $dir/ngspice -permissions 0755
    set env(PATH) "$dir:$env(PATH)"
    set r [lindex [strand::runner::run [list [dict create name big text $text jobs $names]]] 0]
    dict size $r
} -cleanup {
    set env(PATH) [join [lrange [split $env(PATH) :] 1 end] :]
    file delete -force $cache; unset env(STRAND_CACHE)
} -result 300

unset -nocomplain env(STRAND_QUIET)
cleanupTests
