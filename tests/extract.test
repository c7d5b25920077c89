lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set a2111 sky130_fd_sc_hd__a2111oi_1

# a2111oi_1 extracted once with R and C, its file's text
proc extract_text {} {
    global extract_text
    if {![info exists extract_text]} {
        set r [strand::extract::run $::a2111]
        set f [open [dict get $r $::a2111 file]]; set extract_text [read $f]; close $f
    }
    return $extract_text
}

# TEXT in a fresh temporary file
proc extract_tmp {text} {
    set f [file tempfile path strand_extract.spice]
    puts -nonewline $f $text
    close $f
    return $path
}

proc extract_counts {r} {
    lmap key {devices resistors capacitors signal_rail signal_signal rail_rail} {dict get $r $key}
}

test extract-1 {a2111oi_1 with R and C: devices, resistors, capacitors and their classes} -body {
    set r [dict get [strand::extract::run $a2111] $a2111]
    list [extract_counts $r] [file tail [file dirname [dict get $r file]]] [file exists [dict get $r file]]
} -result {{10 76 222 174 21 27} rc 1}

test extract-2 {a2111oi_1 with C only: the same devices and no resistor} -body {
    set r [dict get [strand::extract::run $a2111 -mode c] $a2111]
    list [dict get $r devices] [dict get $r resistors] [file tail [file dirname [dict get $r file]]]
} -result {10 0 rc_c}

test extract-3 {a cell the kit lacks fails, naming it} -body {
    strand::extract::run sky130_fd_sc_hd__nokit_1
} -returnCodes error -match glob -result {extract: sky130_fd_sc_hd__nokit_1: the kit has no layout *sky130_fd_sc_hd__nokit_1.mag}

test extract-4 {an extraction whose port order differs from the kit's fails} -setup {
    set text [extract_text]
    regsub -line {^(\.subckt \S+) A1 A2 } $text {\1 A2 A1 } swapped
    set path [extract_tmp $swapped]
} -body {
    strand::extract::check $a2111 $path
} -cleanup {
    file delete $path
} -returnCodes error -result {sky130_fd_sc_hd__a2111oi_1: port order A2 A1 B1 C1 D1 VGND VNB VPB VPWR Y differs from the kit's A1 A2 B1 C1 D1 VGND VNB VPB VPWR Y}

test extract-5 {the device comparison fails on one W changed, naming the device} -setup {
    set text [extract_text]
    regsub -line {^(X1 .* )w=0\.65 } $text {\1w=0.7 } changed
    set path [extract_tmp $changed]
} -body {
    strand::extract::check $a2111 $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {sky130_fd_sc_hd__a2111oi_1: extracted device X1 (sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 *) has no match in the kit's netlist}

test extract-6 {the unchanged extraction passes the same check} -setup {
    set path [extract_tmp [extract_text]]
} -body {
    extract_counts [strand::extract::check $a2111 $path]
} -cleanup {
    file delete $path
} -result {10 76 222 174 21 27}

test extract-7 {every cell of the flow extracts in both modes with the kit's devices} -body {
    set kit [dict get [strand::corner::kit] spice]
    set out {}
    foreach mode {rc c} {
        dict for {cell r} [strand::extract::run $strand::flow::cells -mode $mode] {
            set devices [llength [dict get [strand::netlist::read $cell $kit] devices]]
            if {[dict get $r devices] != $devices} { lappend out "$mode $cell: [dict get $r devices] devices, the kit $devices" }
            if {$mode eq "c" && [dict get $r resistors] != 0} { lappend out "$mode $cell: resistors" }
            if {$mode eq "rc" && [dict get $r resistors] == 0} { lappend out "$mode $cell: no resistors" }
        }
    }
    set out
} -result {}

test extract-8 {the extraction's capacitors come in one order from run to run} -body {
    set first [extract_text]
    set r [strand::extract::run $a2111]
    set f [open [dict get $r $a2111 file]]; set second [read $f]; close $f
    expr {$first eq $second}
} -result 1

# Magic writes its .ext files beside the layout unless told otherwise, and the kit is not ours.
test extract-9 {an extraction writes nothing into the kit} -body {
    set folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
    set before [lsort [glob -nocomplain -directory $folder *]]
    strand::extract::run $a2111
    strand::extract::run $a2111 -mode c
    expr {[lsort [glob -nocomplain -directory $folder *]] eq $before}
} -result 1

# The hand netlists of inv_1: A holds 2 fF, so its bound is 1%, and Y 0.29 fF, so its bound is
# the 0.01 fF floor.
proc extract_case {name} {
    set f [open [file join [file dirname [file normalize [info script]]] cases $name]]
    set text [read $f]
    close $f
    return $text
}

proc extract_capacitance {rctext} {
    set rc [extract_tmp $rctext]
    set conly [extract_tmp [extract_case extract_conly.spice]]
    try {
        return [strand::extract::capacitance sky130_fd_sc_hd__inv_1 $rc $conly]
    } finally {
        file delete $rc $conly
    }
}

test extract-10 {every default cell's RC extraction holds the C-only extraction's capacitance once} -body {
    strand::extract::run $strand::flow::cells
    strand::extract::run $strand::flow::cells -mode c
    set out {}
    foreach cell $strand::flow::cells {
        set rc [file join [strand::root] build rc $cell.spice]
        set conly [file join [strand::root] build rc_c $cell.spice]
        if {[catch {strand::extract::capacitance $cell $rc $conly} msg]} { lappend out $msg }
    }
    join $out \n
} -result {}

# The kit's nfet_01v8 and pfet_01v8_hvt wrappers set nrs and nrd to 0.14/w, so that the model
# adds rsh times that on each side, while Magic's RC extraction already holds the resistance of
# the contacts and diffusion between the port and the channel.
test extract-14 {every transistor of each default cell's RC extraction carries nrs=0 and nrd=0, so that its terminals' resistance is counted once} -body {
    set out {}
    foreach cell $strand::flow::cells {
        set f [open [file join [strand::root] build rc $cell.spice]]; set text [read $f]; close $f
        set cards [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__(?:special_)?[np]fet_\S* .*$} $text]
        set twice [lsearch -all -inline -not -regexp $cards {\ynrs=0\y.*\ynrd=0\y|\ynrd=0\y.*\ynrs=0\y}]
        if {[llength $twice]} { lappend out "$cell: [llength $twice] of [llength $cards] transistors take the model's own source and drain resistance" }
    }
    join $out \n
} -result {}

test extract-14.1 {each transistor card of the hand RC netlist gains nrs=0 and nrd=0, and nothing else changes} -body {
    set text [extract_case extract_rc.spice]
    set out [strand::extract::terminals_once $text]
    list [regexp -all -inline -line {^X.*$} $out] \
        [string equal [regexp -all -inline -line {^[^X].*$} $out] [regexp -all -inline -line {^[^X].*$} $text]]
} -result {{{X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrs=0 nrd=0} {X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrs=0 nrd=0}} 1}

test extract-14.2 {a card that carries its own nrs and nrd keeps neither} -body {
    set text [string map {"w=0.65 l=0.15" "NRD=0.3 w=0.65 nrs=0.2 l=0.15"} [extract_case extract_rc.spice]]
    regexp -inline -line {^X0 .*$} [strand::extract::terminals_once $text]
} -result {{X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrs=0 nrd=0}}

test extract-14.3 {a transistor card continued on a + line, with nrs there, comes out as one card with nrs=0 and nrd=0 alone} -body {
    set text [string map {"w=0.65 l=0.15" "w=0.65\n+ nrs=0.2 l=0.15"} [extract_case extract_rc.spice]]
    set out [strand::extract::terminals_once $text]
    list [regexp -inline -line {^X0 .*$} $out] [regexp -all -line {^\+} $out]
} -result {{{X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrs=0 nrd=0}} 0}

test extract-14.4 {every default cell's C-only extraction keeps the models' own nrs and nrd} -body {
    strand::extract::run $strand::flow::cells -mode c
    set out {}
    foreach cell $strand::flow::cells {
        set f [open [file join [strand::root] build rc_c $cell.spice]]; set text [read $f]; close $f
        if {[regexp -nocase {\ynr[sd]=} $text]} { lappend out $cell }
    }
    set out
} -result {}

test extract-14.5 {a special_nfet card, as sdlclkp_1 holds, gains them too} -body {
    set text [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8} [extract_case extract_rc.spice]]
    regexp -inline -line {^X0 .*$} [strand::extract::terminals_once $text]
} -result {{X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.65 l=0.15 nrs=0 nrd=0}}

test extract-11 {the hand RC netlist holds its C-only capacitance: two nets, one coupling} -body {
    extract_capacitance [extract_case extract_rc.spice]
} -result {nets 2 pairs 1}

test extract-11.1 {a net of 2 fF 1.015% high fails, naming it} -body {
    extract_capacitance [string map {"C0 A VNB 0.9f" "C0 A VNB 0.9203f"} [extract_case extract_rc.spice]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: net A: 2.0203 fF in the RC extraction against 2.0000 fF in the C-only one}

test extract-11.2 {a net of 2 fF 0.99% low passes} -body {
    extract_capacitance [string map {"C0 A VNB 0.9f" "C0 A VNB 0.8802f"} [extract_case extract_rc.spice]]
} -result {nets 2 pairs 1}

test extract-11.3 {a net of 0.29 fF 0.0101 fF high fails on the floor} -body {
    extract_capacitance [string map {"C5 Y VNB 0.1f" "C5 Y VNB 0.1101f"} [extract_case extract_rc.spice]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: net Y: 0.3001 fF in the RC extraction against 0.2900 fF in the C-only one}

test extract-11.4 {a net of 0.29 fF 0.0099 fF low passes on the floor} -body {
    extract_capacitance [string map {"C5 Y VNB 0.1f" "C5 Y VNB 0.0901f"} [extract_case extract_rc.spice]]
} -result {nets 2 pairs 1}

test extract-11.5 {a coupling written as capacitance to the substrate at both ends fails, though each net's total holds} -body {
    extract_capacitance [string map {"C4 A Y 0.05f" "C4 A VNB 0.05f\nC10 Y VNB 0.05f"} [extract_case extract_rc.spice]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: coupling A to Y: 0.0000 fF in the RC extraction against 0.0500 fF in the C-only one}

test extract-11.6 {a coupling counted twice, once as coupling and once to the substrate, fails on both nets} -body {
    extract_capacitance [string map {"C5 Y VNB 0.1f" "C5 Y VNB 0.15f" "C0 A VNB 0.9f" "C0 A VNB 0.95f"} [extract_case extract_rc.spice]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: net A: 2.0500 fF in the RC extraction against 2.0000 fF in the C-only one; net Y: 0.3400 fF in the RC extraction against 0.2900 fF in the C-only one}

test extract-11.7 {a coupling that the C-only extraction lacks fails} -body {
    extract_capacitance [string map {"C5 Y VNB 0.1f" "C5 Y VNB 0.05f" "C0 A VNB 0.9f" "C0 A VNB 0.85f" "C9 VGND VNB 0.3f" "C9 VGND VNB 0.3f\nC10 A Y.t0 0.05f"} [extract_case extract_rc.spice]]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: coupling A to Y: 0.1000 fF in the RC extraction against 0.0500 fF in the C-only one}

test extract-11.8 {a missing C-only netlist fails} -body {
    strand::extract::capacitance sky130_fd_sc_hd__inv_1 [file join [file dirname [file normalize [info script]]] cases extract_rc.spice] /nonexistent/inv_1.spice
} -returnCodes error -result {rc: /nonexistent/inv_1.spice cannot be read}

test extract-11.9 {a garbled RC netlist fails on its line} -body {
    extract_capacitance [string map {"C4 A Y 0.05f" "C4 A Y"} [extract_case extract_rc.spice]]
} -returnCodes error -match glob -result {rc: *:13: cannot read 'C4 A Y': a C card is name, two nodes and a value}

# The placement on a hand buf_1: A's nodes hold 2/3 and 1/3 of its capacitance to VNB, the
# renamed a_27_47 0.2, 0.5 and 0.3 of its own, and X has one node.
proc extract_place {rctext} {
    set lines [split [strand::extract::place sky130_fd_sc_hd__buf_1 $rctext [extract_case extract_place_conly.spice] {VGND VNB VPB VPWR}] \n]
    lsort [lmap l [lsearch -all -inline -regexp $lines {^C}] { lrange $l 1 end }]
}

test extract-12 {each C-only capacitor lands once: to VNB and to a rail spread by share, couplings on the named node or the largest share} -body {
    extract_place [extract_case extract_place_rc.spice]
} -result {{A VNB 0.266667f} {A VPWR 0.133333f} {A a_27_47.n0 0.3f} {A.t0 VNB 0.133333f} {A.t0 VPWR 0.0666667f} {VGND VNB 0.5f} {X a_27_47.n0 0.1f} {a_27_47.n0 VNB 0.3f} {a_27_47.t0 VNB 0.12f} {a_27_47.t1 VNB 0.18f}}

test extract-12.1 {the renamed net's couplings follow its largest share to another node} -body {
    extract_place [string map {"C3 a_27_47.n0 VNB 0.5f" "C3 a_27_47.n0 VNB 0.3f" "C4 a_27_47.t1 VNB 0.3f" "C4 a_27_47.t1 VNB 0.5f"} [extract_case extract_place_rc.spice]]
} -result {{A VNB 0.266667f} {A VPWR 0.133333f} {A a_27_47.t1 0.3f} {A.t0 VNB 0.133333f} {A.t0 VPWR 0.0666667f} {VGND VNB 0.5f} {X a_27_47.t1 0.1f} {a_27_47.n0 VNB 0.18f} {a_27_47.t0 VNB 0.12f} {a_27_47.t1 VNB 0.3f}}

test extract-12.2 {two equal largest shares: the node first by name holds the couplings} -body {
    lsearch -all -inline [extract_place [string map {"C2 a_27_47.t0 VNB 0.2f" "C2 a_27_47.t0 VNB 0.5f"} [extract_case extract_place_rc.spice]]] {[AX] *}
} -result {{A VNB 0.266667f} {A VPWR 0.133333f} {A a_27_47.n0 0.3f} {X a_27_47.n0 0.1f}}

test extract-12.3 {the placed netlist passes the capacitance comparison with its C-only netlist} -body {
    set rc [extract_tmp [strand::extract::place sky130_fd_sc_hd__buf_1 [extract_case extract_place_rc.spice] [extract_case extract_place_conly.spice] {VGND VNB VPB VPWR}]]
    set conly [extract_tmp [extract_case extract_place_conly.spice]]
    try {
        strand::extract::capacitance sky130_fd_sc_hd__buf_1 $rc $conly
    } finally {
        file delete $rc $conly
    }
} -result {nets 3 pairs 2}

test extract-12.4 {a C-only net that the RC netlist lacks fails, naming it} -body {
    strand::extract::place sky130_fd_sc_hd__buf_1 [extract_case extract_place_rc.spice] \
        [string map {"C3 X a_27_47# 0.1f" "C3 X a_40_9# 0.1f"} [extract_case extract_place_conly.spice]] {VGND VNB VPB VPWR}
} -returnCodes error -result {sky130_fd_sc_hd__buf_1: net a_40_9 of the C-only netlist has no node in the RC netlist to hold capacitor C3}

test extract-12.5 {a garbled C-only netlist fails on its line} -body {
    strand::extract::place sky130_fd_sc_hd__buf_1 [extract_case extract_place_rc.spice] \
        [string map {"C4 a_27_47# VNB 0.6f" "C4 a_27_47# VNB six"} [extract_case extract_place_conly.spice]] {VGND VNB VPB VPWR}
} -returnCodes error -match glob -result {rc: sky130_fd_sc_hd__buf_1 C-only netlist:9: cannot read 'C4 a_27_47# VNB six': *}

test extract-13 {conb_1, whose kit netlist holds two poly resistors and no transistor, extracts with the kit's devices} -body {
    dict keys [strand::extract::run sky130_fd_sc_hd__conb_1]
} -result sky130_fd_sc_hd__conb_1

cleanupTests
