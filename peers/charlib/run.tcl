lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require strand
package require strandbench

if {[catch {strand::charlib::run} message]} {
    puts stderr $message
    exit 1
}
