# Runs every tcltest file of tests/ (or those named by -file) and prints the totals.
package require tcltest 2.5
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests
