# netlist.tcl: the netlist stage (architecture, section 2).
#
# Reads one cell's .subckt from a SPICE file: its ports in order, its supply and bias ports (by
# the corner's voltage_map names), and its MOSFETs. The kit's plain netlists write each MOSFET as
# a subcircuit call `X<n> d g s b sky130_fd_pr__nfet_01v8 w=650000u l=150000u` (models
# sky130_fd_pr__nfet_*, pfet_*, special_nfet_*, special_pfet_*); the kit's models
# set `.option scale=1e-6`, so a width or length written as 650000u (0.65 in SPICE units) is
# 0.65 um. `M` lines of the same form are read alike. Any other element inside the cell, a line
# with too few nodes, a parameter without a value or a cell that is not in the file is an error
# naming the file, the line and the cell.
package require Tcl 8.6

namespace eval strand::netlist {
    # Multipliers of SPICE's scale suffixes, as powers of ten (mil is handled apart).
    variable suffix {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15 a -18}
    # Multiplier from a w or l value in SPICE units to um: the kit's .option scale=1e-6 makes a
    # SPICE unit one um.
    variable unit_um 1.0
}

# A SPICE number (650000u, 1e+06u, 0.15, 2meg) as a Tcl double. Anything else is an error.
proc strand::netlist::number {text} {
    variable suffix
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([+-]?[0-9]+))?([a-z]*)$} \
            $text -> mant exp sfx]} {
        error "'$text' is not a number"
    }
    if {$exp eq ""} { set exp 0 }
    set exp [scan $exp %d]
    set sfx [string tolower $sfx]
    if {$sfx eq "mil"} {
        return [expr {double("${mant}e[expr {$exp - 6}]") * 25.4}]
    }
    if {$sfx ne ""} {
        if {![dict exists $suffix $sfx]} { error "'$text' has an unknown scale suffix '$sfx'" }
        incr exp [dict get $suffix $sfx]
    }
    # Written as mantissa and one exponent, so 650000u becomes exactly the double nearest 0.65.
    return [expr {double("${mant}e$exp")}]
}

# The logical lines of TEXT: list of {lineno text} with each `+` continuation line joined onto
# the last line before it that is neither a comment (`*`) nor blank, as ngspice joins them
# (lineno is the first physical line). Comment and blank lines are kept as lines of their own.
proc strand::netlist::logical_lines {text} {
    set out {}
    set last -1
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trimright $raw "\r"]
        if {[regexp {^\s*\+(.*)$} $line -> rest] && $last >= 0} {
            lset out $last 1 "[lindex $out $last 1] $rest"
            continue
        }
        lappend out [list $n $line]
        set t [string trim $line]
        if {$t ne "" && [string index $t 0] ne "*"} { set last [expr {[llength $out] - 1}] }
    }
    return $out
}

# Reads cell CELL from FILE. PGNAMES are the corner's voltage_map names; a port bearing one of
# them is a supply or bias port. Returns the record's first keys (docs/record.md).
proc strand::netlist::read {cell file {pgnames {VPWR VGND VPB VNB}}} {
    variable unit_um
    if {![file readable $file]} { error "netlist: $file cannot be read (cell $cell)" }
    set f [open $file]
    set all [::read $f]
    close $f
    set physical [split $all \n]
    set lines [logical_lines $all]

    # Find the .subckt of the cell. A short name (a2111oi_1) names the one cell ending in
    # __a2111oi_1; two such cells are an error.
    set found {}
    set names {}
    foreach l $lines {
        lassign $l n text
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> name]} {
            lappend names $name
            if {$name eq $cell} { set found [list $n $name]; break }
        }
    }
    if {$found eq "" && ![string match *__* $cell]} {
        set hits [lsearch -all -inline -glob $names *__$cell]
        if {[llength $hits] > 1} {
            error "netlist: $file: cell $cell is ambiguous: [join $hits {, }]"
        }
        if {[llength $hits] == 1} {
            set full [lindex $hits 0]
            foreach l $lines {
                lassign $l n text
                if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $text -> name] && $name eq $full} {
                    set found [list $n $name]
                    break
                }
            }
        }
    }
    if {$found eq ""} { error "netlist: $file: no .subckt $cell in the file" }
    lassign $found start cellname

    # Ports, from the (joined) .subckt line.
    set i [lsearch -exact -index 0 $lines $start]
    set head [lindex $lines $i 1]
    set ports [lrange [regexp -inline -all {\S+} $head] 2 end]
    foreach p $ports {
        if {[string first = $p] >= 0} {
            error "netlist: $file:$start: cell $cellname: parameter '$p' on the .subckt line is not supported"
        }
    }
    if {[llength $ports] == 0} { error "netlist: $file:$start: cell $cellname has no ports" }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "netlist: $file:$start: cell $cellname names a port twice: $ports"
    }

    # Body up to .ends.
    set devices {}
    set end ""
    set seen {}
    foreach l [lrange $lines [expr {$i + 1}] end] {
        lassign $l n text
        set t [string trim $text]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[regexp -nocase {^\.ends\M} $t]} { set end $n; break }
        set where "netlist: $file:$n: cell $cellname"
        if {[regexp -nocase {^\.subckt\M} $t]} { error "$where: .subckt inside .subckt (no .ends before it)" }
        if {[string index $t 0] eq "."} { error "$where: control line '$t' inside the cell is not supported" }
        set tok [regexp -inline -all {\S+} $t]
        set name [lindex $tok 0]
        set letter [string toupper [string index $name 0]]
        if {$letter ni {X M}} {
            error "$where: element '$name': unknown or unsupported element letter '[string index $name 0]' (only MOSFETs, as X or M lines, are read)"
        }
        if {[dict exists $seen $name]} { error "$where: element '$name' appears twice" }
        dict set seen $name 1
        # Positional tokens (nodes and model) come before the first name=value parameter.
        set pos {}
        set params {}
        set k 1
        while {$k < [llength $tok] && [string first = [lindex $tok $k]] < 0} {
            lappend pos [lindex $tok $k]
            incr k
        }
        # A MOSFET has four nodes and a model: d g s b model.
        set mi -1
        for {set j 0} {$j < [llength $pos]} {incr j} {
            if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} [lindex $pos $j]]} { set mi $j; break }
        }
        if {$mi < 0} {
            error "$where: element '$name': no sky130_fd_pr__(special_)nfet_*/pfet_* model among '[join $pos { }]'"
        }
        if {$mi != 4} {
            error "$where: element '$name': [expr {$mi < 4 ? {too few} : {too many}}] nodes ($mi, a MOSFET needs d g s b)"
        }
        if {[llength $pos] > 5} {
            error "$where: element '$name': parameter without value: '[lindex $pos 5]'"
        }
        lassign $pos d g s b model
        for {} {$k < [llength $tok]} {incr k} {
            set p [lindex $tok $k]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $p -> key value]} {
                error "$where: element '$name': parameter without value: '$p'"
            }
            set key [string tolower $key]
            if {[dict exists $params $key]} { error "$where: element '$name': parameter $key given twice" }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} { error "$where: element '$name': no $key= parameter" }
            if {[catch {number [dict get $params $key]} v]} {
                error "$where: element '$name': $key: $v"
            }
            if {$v <= 0} { error "$where: element '$name': $key is not positive ([dict get $params $key])" }
            set size($key) [expr {$v * $unit_um}]
        }
        set type [expr {[regexp {^sky130_fd_pr__(special_)?nfet_} $model] ? "n" : "p"}]
        set dev [dict create name $name model $model type $type d $d g $g s $s b $b \
            w $size(w) l $size(l)]
        set other [dict remove $params w l]
        if {[dict size $other] > 0} { dict set dev params $other }
        lappend devices $dev
    }
    if {$end eq ""} { error "netlist: $file:$start: cell $cellname: no .ends" }
    if {[llength $devices] == 0} { error "netlist: $file:$start: cell $cellname has no devices" }

    set pg [dict create]
    set signals {}
    foreach p $ports {
        if {$p in $pgnames} { dict set pg $p $p } else { lappend signals $p }
    }
    set text [join [lrange $physical [expr {$start - 1}] [expr {$end - 1}]] \n]
    return [dict create cell $cellname ports $ports pg $pg signals $signals devices $devices text $text]
}
