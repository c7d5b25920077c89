package require Tcl 8.6
namespace eval strand {
    variable home [file normalize [file join [file dirname [info script]] .. ..]]
}
# project root, or STRAND_ROOT when set
proc strand::root {} {
    if {[info exists ::env(STRAND_ROOT)] && $::env(STRAND_ROOT) ne ""} {
        return [file normalize $::env(STRAND_ROOT)]
    }
    return $strand::home
}
foreach f [lsort [glob -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $f] in {pkgIndex.tcl strand.tcl}} continue
    source $f
}
unset f
package provide strand 0.1
