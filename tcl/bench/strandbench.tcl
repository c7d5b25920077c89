package require Tcl 8.6
package require strand

foreach f [lsort [glob -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $f] in {pkgIndex.tcl strandbench.tcl}} continue
    source $f
}
unset f
package provide strandbench 0.1
