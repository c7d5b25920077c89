namespace eval strand::mapping {
    # yosys executable
    variable yosys yosys
    # work folder, empty for the default
    variable workdir ""
    # combinational designs of the bench
    variable designs {mapping_add4.v mapping_mux4.v mapping_cmp4.v}
    # yosys runs so far
    variable runs 0
}

proc strand::mapping::default_designs {} {
    variable designs
    return [lmap d $designs {file join [strand::root] tests cases $d}]
}

proc strand::mapping::slurp {file} {
    set f [open $file]; set text [read $f]; close $f
    return $text
}

proc strand::mapping::strip_comments {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    return $text
}

# cell names of a library
proc strand::mapping::lib_cells {libfile} {
    if {![file isfile $libfile] || ![file readable $libfile]} { error "mapping: no Liberty file $libfile" }
    set text [strip_comments [slurp $libfile]]
    if {![regexp {^\s*library\s*\(} $text]} { error "mapping: $libfile is not a Liberty library (no library group at its head)" }
    set cells {}
    foreach {- name} [regexp -all -inline {\ycell\s*\(\s*"?([^"\s)]+)"?\s*\)} $text] {
        lappend cells $name
    }
    if {[llength $cells] == 0} { error "mapping: $libfile has no cell" }
    return [lsort -unique $cells]
}

# module named as the file, or the only one
proc strand::mapping::top_of {rtl} {
    if {![file isfile $rtl] || ![file readable $rtl]} { error "mapping: no design $rtl" }
    set mods {}
    foreach {- m} [regexp -all -inline {\ymodule\s+([A-Za-z_][A-Za-z0-9_$]*)} [strip_comments [slurp $rtl]]] {
        lappend mods $m
    }
    set named [file rootname [file tail $rtl]]
    if {$named in $mods} { return $named }
    if {[llength $mods] == 1} { return [lindex $mods 0] }
    error "mapping: $rtl holds [llength $mods] modules ([join $mods {, }]) and none named $named"
}

# Run yosys with TMPDIR on a fresh short folder of /tmp, removed afterwards. Its abc hangs on
# a long TMPDIR where TERM is unset, and abc -liberty keeps a cache of converted libraries there
# that it does not rebuild when a library is rewritten in place with the same time and size.
proc strand::mapping::run_yosys {script log} {
    variable yosys
    variable runs
    set tmp [file join /tmp strand_map_[pid]_[incr runs]]
    file delete -force $tmp
    file mkdir $tmp
    set had [info exists ::env(TMPDIR)]
    if {$had} { set old $::env(TMPDIR) }
    set ::env(TMPDIR) $tmp
    set rc [catch {exec $yosys -s $script >$log 2>@1} msg opts]
    if {$had} { set ::env(TMPDIR) $old } else { unset ::env(TMPDIR) }
    file delete -force $tmp
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "killed by [lindex $ec 2]" }
            default { error "mapping: cannot run $yosys: $msg" }
        }
    }
    set text ""
    if {[file readable $log]} { set text [slurp $log] }
    return [list $code $text]
}

# what a failed run said
# Read the output to its end, as Yosys interleaves abc's output with its own. Yosys gives abc's
# wait status in hex, and a status below 0x80 is the signal that ended abc.
proc strand::mapping::yosys_error {code text} {
    set err ""; set abc ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {Executing ABC pass} $line]} { set abc "" }
        if {$err eq "" && [regexp {^ERROR:} $line]} { set err $line }
        if {$abc eq "" && [regexp {^(ABC: )?(Error:|Library with |Cannot find |yosys-abc: |Reading .* has failed|.* cannot be found)} $line]} {
            regsub {^ABC: } $line "" abc
        }
    }
    if {$err eq ""} { return "yosys exited with $code and no ERROR line" }
    if {[regexp {ABC failed with status ([0-9A-Fa-f]+)} $err -> st]} {
        set st [expr {"0x$st"}]
        if {$st > 0 && $st < 0x80} { append err " (abc ended on signal $st)" }
    }
    if {$abc ne "" && [string match *ABC* $err]} { append err " (abc: $abc)" }
    return $err
}

proc strand::mapping::fill {name map} {
    return [strand::runner::fill mapping yosys $name $map]
}

proc strand::mapping::write_file {file text} {
    set f [open $file w]; puts -nonewline $f $text; close $f
}

# cell counts of the top module
# Processes and memories, which no cell library maps, count as the types process and memory.
proc strand::mapping::rtlil_cells {file top} {
    set counts [dict create]
    set inside 0; set seen 0
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\s*module\s+(\S+)} $line -> m]} {
            set inside [expr {$m eq "\\$top" || $m eq $top}]
            if {$inside} { incr seen }
            continue
        }
        if {!$inside} continue
        if {[regexp {^  cell\s+(\S+)\s+\S+\s*$} $line -> type]} {
            if {[string index $type 0] eq "\\"} { set type [string range $type 1 end] }
            dict incr counts $type
        } elseif {[regexp {^  process\s} $line]} {
            dict incr counts process
        } elseif {[regexp {^  memory\s} $line]} {
            dict incr counts memory
        }
    }
    if {$seen != 1} { error "module $top found $seen times in $file" }
    return $counts
}

# map a design to the library
proc strand::mapping::map {libfile rtl top dir} {
    set dir [file normalize $dir]
    file mkdir $dir
    set rtlil [file join $dir mapped.il]
    set mapped [file join $dir mapped.v]
    set script [file join $dir map.ys]
    set log [file join $dir map.log]
    write_file $script [fill map.ys [list RTL [file normalize $rtl] TOP $top \
        LIB [file normalize $libfile] RTLIL $rtlil MAPPED $mapped]]
    lassign [run_yosys $script $log] code text
    set r [dict create ok 0 counts {} mapped $mapped log $log]
    if {$code ne "0"} { dict set r why "yosys: [yosys_error $code $text]"; return $r }
    if {![file readable $rtlil] || ![file readable $mapped]} {
        dict set r why "yosys wrote no mapped netlist"; return $r
    }
    if {[catch {rtlil_cells $rtlil $top} counts]} {
        dict set r why "cannot read the mapped netlist: $counts"; return $r
    }
    dict set r counts $counts
    set cells [lib_cells $libfile]
    set outside {}
    dict for {type n} $counts {
        if {$type ni $cells} { lappend outside "$type $n" }
    }
    if {[llength $outside]} {
        dict set r why "cells outside the library: [join $outside {, }]"
        return $r
    }
    dict set r ok 1
    return $r
}

# prove the netlist equal to its RTL
proc strand::mapping::prove {libfile rtl top mapped dir} {
    file mkdir $dir
    set script [file join $dir proof.ys]
    set log [file join $dir proof.log]
    write_file $script [fill map_proof.ys [list RTL [file normalize $rtl] TOP $top \
        LIB [file normalize $libfile] MAPPED [file normalize $mapped]]]
    lassign [run_yosys $script $log] code text
    set proved [regexp -line {^SAT proof finished - no model found: SUCCESS!\s*$} $text]
    set disproved [regexp -line {^SAT proof finished - model found: FAIL!\s*$} $text]
    if {$code eq "0" && $proved && !$disproved} { return [dict create ok 1 log $log] }
    if {$disproved && !$proved} {
        return [dict create ok 0 log $log why "proof fails: the netlist differs from the RTL (a counterexample is in $log)"]
    }
    if {$code ne "0"} {
        return [dict create ok 0 log $log why "proof undecided: yosys: [yosys_error $code $text]"]
    }
    return [dict create ok 0 log $log why "proof undecided: no SAT result in $log"]
}

# map, check and prove a design
proc strand::mapping::design {libfile rtl dir} {
    set top [top_of $rtl]
    set dir [file normalize $dir]
    file delete -force $dir
    file mkdir $dir
    set r [map $libfile $rtl $top $dir]
    dict set r top $top
    if {![dict get $r ok]} { return $r }
    set p [prove $libfile $rtl $top [dict get $r mapped] $dir]
    if {![dict get $p ok]} {
        dict set r ok 0
        dict set r why [dict get $p why]
    }
    return $r
}

proc strand::mapping::counts_text {counts} {
    set total 0
    set parts {}
    foreach type [lsort [dict keys $counts]] {
        incr total [dict get $counts $type]
        lappend parts "$type [dict get $counts $type]"
    }
    return "$total cells ([join $parts {, }])"
}

# map and prove every design
proc strand::mapping::bench {libfile {designs ""}} {
    variable yosys
    variable workdir
    if {[auto_execok $yosys] eq ""} { error "mapping: no yosys ($yosys) to run" }
    # Read the library now, so that a missing or garbled one stops the bench.
    lib_cells $libfile
    if {$designs eq ""} { set designs [default_designs] }
    set tops {}
    foreach rtl $designs { lappend tops [top_of $rtl] }
    if {[llength [lsort -unique $tops]] != [llength $tops]} { error "mapping: two designs share a top module name: $tops" }
    set base $workdir
    # Give each process its own folder. Signoff may run the bench twice at once, and two runs
    # sharing a folder read each other's netlists.
    if {$base eq ""} { set base [file join [strand::root] build mapping [pid] [file tail [file dirname [file normalize $libfile]]]] }
    set failures 0
    foreach rtl $designs top $tops {
        set r [design $libfile $rtl [file join $base $top]]
        set line "design $top:"
        if {[dict size [dict get $r counts]]} { append line " [counts_text [dict get $r counts]];" }
        if {[dict get $r ok]} {
            append line " library cells only; proof holds"
        } else {
            append line " FAILS: [dict get $r why]"
            incr failures
        }
        puts $line
    }
    puts "failures = $failures"
    return $failures
}
