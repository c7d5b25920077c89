if {![info exists arcs_lib]} {
    if {![info exists ::env(STRAND_ARCS_LIB)] || $::env(STRAND_ARCS_LIB) eq ""} {
        puts "arcs: no library named (set arcs_lib or STRAND_ARCS_LIB)"
        exit 1
    }
    set arcs_lib $::env(STRAND_ARCS_LIB)
}
if {![info exists arcs_ref] && [info exists ::env(STRAND_ARCS_REF)]} {
    set arcs_ref $::env(STRAND_ARCS_REF)
}
# Silence only warning 1111, OpenSTA naming each timing group of a second library's cell that
# the first lacks. The caller makes that comparison itself, and any other message still fails.
suppress_msg 1111

# Return the one library a read adds. The two files need different library names.
proc arcs_read {file} {
    set before [get_libs -quiet *]
    set ::strand_libs [list $file]
    uplevel #0 [list source [file join $::arcs_dir read_libs.tcl]]
    unset ::strand_libs
    set added {}
    foreach l [get_libs -quiet *] {
        if {$l ni $before} { lappend added $l }
    }
    if {[llength $added] != 1} {
        puts "arcs: reading $file added [llength $added] libraries, not one"
        exit 1
    }
    return [lindex $added 0]
}

proc arcs_port {port} {
    if {$port eq "NULL" || $port eq ""} { return "-" }
    return [$port name]
}

# OpenSTA gives no sense for an arc set, so print the edges of its arcs. A three-state arc's
# Z1 and 0Z edges come out as rise, Z0 and 1Z as fall.
proc arcs_cell {side cell} {
    puts [list CELL $side [$cell name]]
    foreach set [$cell timing_arc_sets] {
        set edges {}
        foreach arc [$set timing_arcs] {
            lappend edges [list [$arc from_edge_name] [$arc to_edge_name]]
        }
        puts [list ARC $side [$cell name] [arcs_port [$set from]] [arcs_port [$set to]] [$set role] $edges]
    }
}

set arcs_dir [file dirname [file normalize [info script]]]
set arcs_libobj [arcs_read $arcs_lib]
puts [list LIB lib [$arcs_libobj name]]
if {[info exists arcs_ref]} {
    set arcs_refobj [arcs_read $arcs_ref]
    puts [list LIB ref [$arcs_refobj name]]
}
set arcs_cells [lsort -command {apply {{a b} {string compare [$a name] [$b name]}}} \
    [$arcs_libobj find_liberty_cells_matching * 0 0]]
foreach arcs_c $arcs_cells {
    arcs_cell lib $arcs_c
    if {[info exists arcs_refobj]} {
        set arcs_r [$arcs_refobj find_liberty_cell [$arcs_c name]]
        if {$arcs_r eq "NULL" || $arcs_r eq ""} {
            puts [list NOCELL ref [$arcs_c name]]
        } else {
            arcs_cell ref $arcs_r
        }
    }
}
puts "ARCS DONE"
