lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set fault_dir [file join [strand::root] tests cases faults]
foreach patch [lsort [glob -directory $fault_dir *.patch]] {
    set name [file rootname [file tail $patch]]
    test faults-$name-1 "$name: its first lines say it is a deliberate test bug" -body {
        set f [open $patch]; set head [read $f 400]; close $f
        string match -nocase "*deliberate test bug*" $head
    } -result 1
    test faults-$name-2 "$name: applies to the tree without offset or fuzz" -body {
        set out [exec patch -p1 --dry-run -d [strand::root] -i $patch]
        list [regexp -nocase {offset|fuzz|fail|reject} $out]
    } -result 0
}

cleanupTests
