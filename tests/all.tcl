package require Tcl 8.6
namespace eval ::strand_alltests {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]

    # Measured seconds of the files that simulate most, on two cores with a cold cache. They start
    # first, so that the two queues end together.
    variable cost {
        flow.test 320 leakbench.test 200 constraint.test 190 bench.test 175 tristate.test 180
        timing.test 145 logic.test 105 leakage.test 90 charlib.test 80
    }

    # Records that several files read, simulated once before the files start, so that no two
    # files simulate the same decks at once. Each script runs in a process of its own, with the
    # package loaded and tests/cases as the folder `cases`.
    variable shared {
        {source [file join $cases flop_clock.tcl]; flop_clock_run [strand::corner::load tt_025C_1v80]}
        {strand::flow::sequential_round {sky130_fd_sc_hd__sdfxtp_1} [strand::corner::load tt_025C_1v80] 0}
        {strand::flow::sequential_records {sky130_fd_sc_hd__dfxtp_1} [strand::corner::load tt_100C_1v80]}
    }
}

# One test file in this process, when called as `all.tcl -child FILE TMPDIR ?OPTIONS?`. Its
# tcltest summary and failure lines go to stdout for the parent to read.
# The file's name is kept in the namespace, since test bodies run at the global level.
if {[lindex $argv 0] eq "-child"} {
    lassign $argv - ::strand_alltests::file tmp
    set options [lrange $argv 3 end]
    set argv {}
    package require tcltest 2.5
    file mkdir $tmp
    ::tcltest::configure -testdir $::strand_alltests::dir -tmpdir $tmp {*}$options
    cd $::strand_alltests::root

    # The totals are printed once the whole file has run, so that a cleanupTests in the middle
    # of a file hides none of the tests after it.
    rename ::tcltest::cleanupTests ::tcltest::cleanupAtEnd
    proc ::tcltest::cleanupTests {args} {}
    source $::strand_alltests::file
    info script $::strand_alltests::file
    ::tcltest::cleanupAtEnd
    exit 0
}

# One shared script in this process, when called as `all.tcl -shared N`.
if {[lindex $argv 0] eq "-shared"} {
    lappend auto_path [file join $::strand_alltests::root tcl]
    package require strand
    set env(STRAND_QUIET) 1
    set cases [file join $::strand_alltests::dir cases]
    eval [lindex $::strand_alltests::shared [lindex $argv 1]]
    exit 0
}

# options
set patterns *.test
set skipped l.*.test
set options {}
foreach {key value} $argv {
    switch -- $key {
        -file { set patterns $value }
        -notfile { set skipped $value }
        default { lappend options $key $value }
    }
}

# listed misses
set misses [dict create]
if {[file readable [file join $::strand_alltests::dir misses]]} {
    set f [open [file join $::strand_alltests::dir misses]]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name why]} { error "tests/misses: cannot read: $line" }
        dict set misses $name $why
    }
    close $f
}

# files, the costliest first
set files {}
foreach path [lsort [glob -directory $::strand_alltests::dir *.test]] {
    set tail [file tail $path]
    set take 0
    foreach p $patterns { if {[string match $p $tail]} { set take 1 } }
    foreach p $skipped { if {[string match $p $tail]} { set take 0 } }
    if {$take} { lappend files $tail }
}
set files [lmap pair [lsort -integer -decreasing -index 0 [lmap file $files {
    list [expr {[dict exists $::strand_alltests::cost $file] ? [dict get $::strand_alltests::cost $file] : 0}] $file
}]] {lindex $pair 1}]

# Run the jobs side by side, STRAND_TEST_FILES at once (default 2), each in a process of its own,
# a test file with its own temporary folder. They share the deck cache, whose entries are written
# whole.
set width 2
if {[info exists env(STRAND_TEST_FILES)] && $env(STRAND_TEST_FILES) ne ""} { set width $env(STRAND_TEST_FILES) }
if {![string is integer -strict $width] || $width < 1} { error "all.tcl: STRAND_TEST_FILES must be a whole number >= 1, not '$width'" }
set tmproot [file join $::strand_alltests::root build tests]
file delete -force $tmproot
file mkdir $tmproot
set running [dict create]
set finished 0
proc reader {ch} {
    global running finished
    dict with running $ch { append output [read $ch] }
    if {![eof $ch]} return
    fileevent $ch readable {}
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $msg}]
    }
    dict set running $ch status $status
    dict set running $ch ended [clock milliseconds]
    incr finished
}

# Runs the jobs of QUEUE, each a name and the arguments of all.tcl, and hands each ended job to
# the command prefix DONE.
proc schedule {queue done} {
    global running width
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[dict size $running] < $width && [llength $queue] > 0} {
            lassign [lindex $queue 0] name arguments
            set queue [lrange $queue 1 end]
            set ch [open [list | [info nameofexecutable] [file join $::strand_alltests::dir all.tcl] {*}$arguments 2>@1] r]
            fconfigure $ch -blocking 0
            dict set running $ch [dict create file $name output "" started [clock milliseconds]]
            fileevent $ch readable [list reader $ch]
        }
        vwait ::finished
        foreach ch [dict keys $running] {
            if {![dict exists $running $ch status]} continue
            {*}$done [dict get $running $ch]
            dict unset running $ch
        }
    }
}

# Print one file's output as it ends and add up its totals. A job that exits non-zero or a file
# that prints no totals counts as one failed test under its own name.
set total 0; set passed 0; set skipped_tests 0; set failed 0
set failed_names {}
proc report {r} {
    global total passed skipped_tests failed failed_names
    set file [dict get $r file]
    set output [dict get $r output]
    puts $file
    puts -nonewline $output
    set seconds [expr {([dict get $r ended] - [dict get $r started]) / 1000.0}]
    set totals {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$}
    if {[string match shared-* $file] && [dict get $r status] eq "0"} {
        # a shared script prints nothing of its own
    } elseif {[regexp -line $totals $output -> t p s n] && [dict get $r status] eq "0"} {
        incr total $t; incr passed $p; incr skipped_tests $s; incr failed $n
        foreach {- name} [regexp -all -line -inline {^==== (\S+) FAILED$} $output] { lappend failed_names $name }
    } else {
        puts "$file: did not run to its end (exit status [dict get $r status])"
        incr total; incr failed
        lappend failed_names $file
    }
    puts [format "%s took %.1f s" $file $seconds]
    flush stdout
}

puts "Tests began at [clock format [clock seconds] -format {%a %b %d %H:%M:%S %Z %Y}]"

# shared records, then the files
set jobs {}
for {set i 0} {$i < [llength $::strand_alltests::shared]} {incr i} { lappend jobs [list shared-$i [list -shared $i]] }
schedule $jobs report
set jobs {}
foreach file $files {
    lappend jobs [list $file [list -child [file join $::strand_alltests::dir $file] [file join $tmproot [file rootname $file]] {*}$options]]
}
schedule $jobs report

puts [format "Tests ended at %s" [clock format [clock seconds] -format {%a %b %d %H:%M:%S %Z %Y}]]
puts "all.tcl:\tTotal\t$total\tPassed\t$passed\tSkipped\t$skipped_tests\tFailed\t$failed"
puts "Sourced [llength $files] Test Files."
if {[llength $failed_names] != $failed} { error "all.tcl: $failed failures counted and [llength $failed_names] named" }

set total_failed 0; set listed 0
foreach n $failed_names {
    if {[dict exists $misses $n]} {
        puts "listed miss: $n: [dict get $misses $n]"
        incr listed
    } else {
        puts "FAILED: $n"
        incr total_failed
    }
}
dict for {n why} $misses {
    if {$n ni $failed_names} { puts "listed miss that passed or did not run (remove it from tests/misses): $n" }
}
set f [open [file join $::strand_alltests::root build tests.summary] w]
puts $f "failed $total_failed listed_misses $listed"
close $f
exit [expr {$total_failed > 0}]
