# Lists the timing arc sets of a library's cells as OpenSTA reads them, and those of the same
# cells in a reference library (the `arcs` bench, tcl/strand/arcdiff.tcl). The arcs are read
# through OpenSTA's own Tcl API (LibertyLibrary find_liberty_cells_matching / find_liberty_cell,
# LibertyCell timing_arc_sets, TimingArcSet from / to / role / timing_arcs, TimingArc
# from_edge_name / to_edge_name), so the Liberty is parsed by the tool that times with it. The
# API has no sense of an arc set; the edges of its arcs carry it and are printed for the caller.
#
#   set arcs_lib ours.lib; set arcs_ref shipped.lib; source sta/arcs.tcl
#   STRAND_ARCS_LIB=ours.lib STRAND_ARCS_REF=shipped.lib sta -no_init -no_splash -exit sta/arcs.tcl
#
# The reference is optional (without it only the library's arcs are listed). Both files are read
# by sta/read_libs.tcl, so any message OpenSTA prints while reading makes the run exit with
# status 1; the two files must have different library names. Output, one Tcl list a line:
#   LIB lib|ref NAME                      the library read from each file
#   CELL lib|ref CELL                     every cell of the library, and the same cell in ref
#   NOCELL ref CELL                       a cell of the library that ref lacks
#   ARC lib|ref CELL FROM TO ROLE EDGES   one arc set; ROLE is OpenSTA's role name, EDGES a
#                                         list of {from_edge to_edge} pairs (rise / fall; a
#                                         three-state arc's Z1 and 0Z are rise, Z0 and 1Z fall)
#   ARCS DONE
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
# Warning 1111 is OpenSTA matching the cells of a second library to the same-named cells of
# the first and naming each timing group (with its `when`) that the first lacks: the comparison
# the caller makes itself, tuple by tuple. Only that message number is silenced; any other
# message while reading still fails the run.
suppress_msg 1111

# Reads FILE through sta/read_libs.tcl and returns the one library that the read added.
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
