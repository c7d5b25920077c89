package require tcltest 2.5
namespace eval ::strand_alltests { variable dir [file dirname [file normalize [info script]]] }
::tcltest::configure -testdir $::strand_alltests::dir -singleproc 1 {*}$argv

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

# failing test names
set failed_names {}
proc ::tcltest::ReportFailure {name} {}
rename ::tcltest::test ::tcltest::test_orig
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_orig $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} { lappend ::failed_names $name }
}

# Keep the totals, since runAllTests resets them after printing.
set ::tcltest::testSingleFile false
::tcltest::runAllTests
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
set f [open [file join $::strand_alltests::dir .. build tests.summary] w]
puts $f "failed $total_failed listed_misses $listed"
close $f
exit [expr {$total_failed > 0}]
