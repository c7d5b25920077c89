lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require strandbench
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set hand [file join $here cases arcdiff_hand.lib]
set ref [file join $here cases arcdiff_ref.lib]
set handlibs [file join $here fixtures charlib_hand]
set recorded [file join $here fixtures ngspice45_raw]
set patchfile [file join $root peers charlib pyspice-ngspice45.patch]
set python [file join $root build peers charlib venv bin python]
testConstraint sta [expr {[auto_execok sta] ne ""}]

set charlib_tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] strand_charlib.[pid]]
proc charlib_text {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}

proc charlib_write {dir cell text} {
    set f [open [file join $dir $cell $cell.lib] w]
    puts -nonewline $f $text
    close $f
}

# a fresh folder of CharLib Liberty: the hand ones, each rewritten by its pair of MAP
proc charlib_folder {map} {
    set dir [file join $::charlib_tmp hand[incr ::charlib_folders]]
    file delete -force $dir
    foreach cell {hand_mux2i hand_xor2} {
        file mkdir [file join $dir $cell]
        set text [charlib_text [file join $::handlibs $cell $cell.lib]]
        if {[dict exists $map $cell]} { set text [string map [dict get $map $cell] $text] }
        charlib_write $dir $cell $text
    }
    return $dir
}
set charlib_folders 0

# the comparison alone

# CharLib's side lacks C1, adds D1 and swaps B1; S agrees, a non_unate group against two unate
# `when` groups
set ours {
    {A1 Y combinational negative_unate}
    {B1 Y combinational negative_unate}
    {C1 Y combinational negative_unate}
    {S Y combinational positive_unate}
    {S Y combinational negative_unate}
}
set theirs {
    {A1 Y combinational negative_unate}
    {B1 Y combinational positive_unate}
    {D1 Y combinational negative_unate}
    {S Y combinational non_unate}
}

test charlib-1.1 {one missing, one extra, one swapped sense: three disagreements} -body {
    strand::charlib::diff $ours $theirs
} -result [list \
    {kind sense ours {B1 Y combinational negative_unate} shipped {B1 Y combinational positive_unate}} \
    {kind ours tuple {C1 Y combinational negative_unate}} \
    {kind shipped tuple {D1 Y combinational negative_unate}}]

test charlib-1.2 {the same lists in the other order: three disagreements, sides mirrored} -body {
    strand::charlib::diff $theirs $ours
} -result [list \
    {kind sense ours {B1 Y combinational positive_unate} shipped {B1 Y combinational negative_unate}} \
    {kind shipped tuple {C1 Y combinational negative_unate}} \
    {kind ours tuple {D1 Y combinational negative_unate}}]

test charlib-1.3 {each disagreement is one line naming CharLib's side} -body {
    lmap d [strand::charlib::diff $ours $theirs] { strand::charlib::describe cell_x $d }
} -result [list \
    {charlib cell_x B1->Y combinational: sense swapped, ours negative_unate, CharLib's positive_unate} \
    {charlib cell_x C1->Y combinational negative_unate: only in ours} \
    {charlib cell_x D1->Y combinational negative_unate: only in CharLib's}]

test charlib-1.4 {a pin that drives one way only is no non_unate arc: two disagreements} -body {
    llength [strand::charlib::diff {{S Y combinational positive_unate}} {{S Y combinational non_unate}}]
} -result 2

test charlib-1.5 {equal arc sets give none} -body {
    strand::charlib::diff $ours [lreplace $theirs 1 2 {B1 Y combinational negative_unate} {C1 Y combinational negative_unate}]
} -result {}

test charlib-1.6 {a garbled tuple fails} -body {
    strand::charlib::diff {{A Y combinational}} {}
} -returnCodes error -match glob -result {*is not {related_pin pin timing_type timing_sense}}

# functions and netlists for CharLib

test charlib-2.1 {functions in CharLib's form: each operation in its own parentheses} -body {
    lmap f {A !A {!A | !B} {(!A0&!S) | (!A1&S)} {(A1_N&A2_N) | (!B1&!B2)}} { strand::charlib::expression $f }
} -result {A (!A) ((!A)|(!B)) (((!A0)&(!S))|((!A1)&S)) ((A1_N&A2_N)|((!B1)&(!B2)))}

test charlib-2.2 {a constant in a function fails, as CharLib would take it for a pin} -body {
    strand::charlib::expression {A | 1}
} -returnCodes error -match glob -result {*holds a constant*}

test charlib-2.3 {senses from a function} -body {
    lmap p {A0 A1 S} { strand::charlib::function_sense {(!A0&!S) | (!A1&S)} $p }
} -result {negative_unate negative_unate non_unate}

test charlib-2.4 {a pin the function does not name has no sense} -body {
    strand::charlib::function_sense {!A} B
} -returnCodes error -match glob -result {*does not name B}

set nand2 [dict create cell hand_nand2 ports {A B VGND VNB VPB VPWR Y} \
    pg {VGND VGND VNB VNB VPB VPB VPWR VPWR} inputs {A B} outputs Y function {Y {!A | !B}} \
    three_state {Y {}} \
    text ".subckt hand_nand2 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends"]

test charlib-2.5 {the netlist: the kit's text under a wrapper that ties the bodies to the rails} -body {
    strand::charlib::netlist $nand2
} -result {* hand_nand2 of the kit, its bodies tied to its rails
.subckt hand_nand2 A B VGND VPWR Y
xkit A B VGND VGND VPWR VPWR Y hand_nand2__kit
.ends
.subckt hand_nand2__kit A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
}

test charlib-2.6 {the configuration: the derived function, one slew, one load, subprocess mode} -body {
    set c [strand::charlib::config $nand2 {temp 25 vdd 1.8 models /kit/sky130.lib.spice section tt} /out/hand_nand2]
    list [regexp -line {^            - 'Y=\(\(!A\)\|\(!B\)\)'$} $c] [regexp -line {^    simulator: ngspice-subprocess$} $c] \
        [regexp -line {^        slews: \[0.12\]$} $c] [regexp -line {^        loads: \[0.004\]$} $c] \
        [regexp -line {^            - '/kit/sky130.lib.spice tt'$} $c] [regexp -line {^    temperature: 25$} $c]
} -result {1 1 1 1 1 1}

test charlib-2.7 {a three-state cell is not given to CharLib} -body {
    list [strand::charlib::unhandled $nand2] [strand::charlib::unhandled [dict replace $nand2 three_state {Y TE_B}]]
} -result {{} {three-state (Y three_state "TE_B")}}

# CharLib's Liberty

test charlib-3.1 {read CharLib's Liberty: upper-case names, senses from the function} -body {
    strand::charlib::read_arcs [file join $handlibs hand_mux2i hand_mux2i.lib]
} -result {HAND_MUX2I {{A0 Y combinational negative_unate} {A1 Y combinational negative_unate} {S Y combinational non_unate}}}

test charlib-3.2 {the bench on the hand pair: no disagreement, the three-state cell printed as not handled} -constraints sta -body {
    strand::charlib::bench $hand $ref $handlibs
} -result 0 -match regexp -output {charlib hand_ebufn: three-state, which CharLib 1.0.0 does not handle, so not given to it: 3 arcs of ours not compared, not counted
charlib hand_mux2i: arcs ours 3, CharLib's 3; disagreements 0
charlib hand_xor2: arcs ours 2, CharLib's 2; disagreements 0
charlib_disagreements = 0
$}

test charlib-3.3 {planted disagreements are printed and counted} -constraints sta -body {
    set dir [charlib_folder [dict create \
        hand_mux2i [list {related_pin : "A1";} {related_pin : "A1"; timing_sense : positive_unate;}] \
        hand_xor2 [list B C]]]
    strand::charlib::bench $hand $ref $dir
} -result 3 -match regexp -output {charlib hand_mux2i: arcs ours 3, CharLib's 3; disagreements 1
charlib hand_mux2i A1->Y combinational: sense swapped, ours negative_unate, CharLib's positive_unate
charlib hand_xor2: arcs ours 2, CharLib's 2; disagreements 2
charlib hand_xor2 B->X combinational non_unate: only in ours
charlib hand_xor2 C->X combinational non_unate: only in CharLib's
charlib_disagreements = 3
$}

test charlib-3.4 {a missing CharLib Liberty fails, never a zero} -constraints sta -body {
    set dir [charlib_folder {}]
    file delete [file join $dir hand_xor2 hand_xor2.lib]
    strand::charlib::bench $hand $ref $dir
} -returnCodes error -match glob -result {charlib: no CharLib Liberty */hand_xor2/hand_xor2.lib (run make peers)} -output *

test charlib-3.5 {a CharLib Liberty cut in the middle of its cell fails} -constraints sta -body {
    set dir [charlib_folder {}]
    set text [charlib_text [file join $handlibs hand_xor2 hand_xor2.lib]]
    charlib_write $dir hand_xor2 [string range $text 0 [string last fall_transition $text]-1]
    strand::charlib::bench $hand $ref $dir
} -returnCodes error -match glob -result {*unclosed `\{`*} -output *

test charlib-3.6 {a CharLib Liberty cut after its cell, before the library closes, fails} -constraints sta -body {
    set dir [charlib_folder {}]
    set text [charlib_text [file join $handlibs hand_mux2i hand_mux2i.lib]]
    charlib_write $dir hand_mux2i [string range $text 0 [string last "\}" $text]-1]
    strand::charlib::bench $hand $ref $dir
} -returnCodes error -match glob -result {*the library group does not close*} -output *

test charlib-3.7 {a CharLib Liberty that is no Liberty fails} -constraints sta -body {
    set dir [charlib_folder {}]
    charlib_write $dir hand_mux2i "Results written nowhere\n"
    strand::charlib::bench $hand $ref $dir
} -returnCodes error -match glob -result {*does not begin with `library (`*} -output *

test charlib-3.8 {a CharLib Liberty of another cell fails} -constraints sta -body {
    set dir [charlib_folder [dict create hand_xor2 {HAND_XOR2 HAND_XOR3}]]
    strand::charlib::bench $hand $ref $dir
} -returnCodes error -match glob -result {*holds cell HAND_XOR3, not hand_xor2} -output *

test charlib-3.9 {a cell that make peers does not give CharLib, with no CharLib folder, is named and not counted} -constraints sta -body {
    set dir [charlib_folder {}]
    file delete -force [file join $dir hand_xor2]
    strand::charlib::bench $hand $ref $dir
} -result 0 -match regexp -output {charlib hand_mux2i: arcs ours 3, CharLib's 3; disagreements 0
charlib hand_xor2: not among the cells that `make peers` gives CharLib, and no CharLib run of it: 2 arcs of ours not compared, not counted
charlib_disagreements = 0
$}

test charlib-3.11 {a library of which no cell is compared prints no figure} -constraints sta -body {
    set dir [charlib_folder {}]
    file delete -force [file join $dir hand_xor2] [file join $dir hand_mux2i]
    strand::charlib::bench $hand $ref $dir
} -result 0 -match regexp -output {hand_mux2i: not among.*hand_xor2: not among.*charlib: no cell of \S+ was compared with CharLib, so there is no charlib_disagreements figure\n$}

test charlib-3.10 {a default cell with no CharLib folder fails} -constraints sta -body {
    set dir [charlib_folder {}]
    file delete -force [file join $dir hand_xor2]
    set saved $strand::flow::cells
    lappend strand::flow::cells hand_xor2
    set code [catch {strand::charlib::bench $hand $ref $dir} m]
    set strand::flow::cells $saved
    list $code $m
} -match glob -result {1 {charlib: no CharLib Liberty */hand_xor2/hand_xor2.lib (run make peers)}} -output *

# PySpice's reader of ngspice 45 output, as shipped and patched

# The venv as make peers builds it; the set-up installs it when missing and does nothing else.
proc charlib_venv {} {
    if {[catch {exec [file join $::root peers charlib setup.sh] 2>@1} out]} {
        error "peers/charlib/setup.sh failed:\n$out"
    }
    set ::charlib_ready 1
    return $out
}
set charlib_ready 0

# PySpice as shipped: the installed package with the patch reversed in a temporary copy
proc charlib_unpatched {} {
    if {!$::charlib_ready} { charlib_venv }
    set site [exec $::python -c {import sysconfig; print(sysconfig.get_paths()["purelib"])}]
    set dir [file join $::charlib_tmp pyspice]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $site PySpice] $dir
    exec patch -d $dir -p1 -R -f --silent --no-backup-if-mismatch < $::patchfile
    return $dir
}

# rawcheck.py's report, with the PySpice of folder PYSPICE when given and the venv's otherwise
proc charlib_read {pyspice args} {
    if {!$::charlib_ready} { charlib_venv }
    set env [list env PYTHONDONTWRITEBYTECODE=1]
    if {$pyspice ne ""} { lappend env PYTHONPATH=$pyspice }
    set status [catch {exec {*}$env $::python [file join $::root peers charlib rawcheck.py] {*}$args} out]
    set out [regsub {\nchild process exited abnormally$} $out ""]
    return [list $status [lrange [split $out \n] 1 end]]
}

# the point count that server mode printed
proc charlib_points {} {
    regexp -line {^@@@ \d+ (\d+)$} [charlib_text [file join $::recorded server.stderr]] -> n
    return $n
}

test charlib-4.1 {the venv holds the pinned packages and the patched PySpice} -body {
    charlib_venv
    charlib_venv
} -match glob -result "*holds the pinned packages\n*PySpice is patched already"

test charlib-4.2 {PySpice as shipped stops on the note that ngspice 45 writes in server mode} -body {
    charlib_read [charlib_unpatched] --points [charlib_points] [file join $recorded server.stdout]
} -result {1 {{failed: NameError: Expected label Circuit instead of Note}}}

test charlib-4.3 {PySpice as shipped stops on the batch output of the patched interface too} -body {
    charlib_read [charlib_unpatched] [file join $recorded batch.stdout] [file join $recorded batch.raw]
} -result {1 {{failed: NameError: Expected label Circuit instead of Note}}}

test charlib-4.4 {the patched reader reads server mode's output, which holds no .meas result} -body {
    charlib_read "" --points [charlib_points] [file join $recorded server.stdout]
} -result [list 0 [list {plot Transient Analysis} {points 65} {variables time v(vin) v(vout) i(vin)} \
    {last time=1.200000e-09 v(vin)=1.800000e+00 v(vout)=1.799995e+00 i(vin)=-2.628715e-09} measurements]]

test charlib-4.5 {the patched reader reads the batch output with its .meas results} -body {
    charlib_read "" [file join $recorded batch.stdout] [file join $recorded batch.raw]
} -result [list 0 [list {plot Transient Analysis} {points 28} {variables time v(vin) i(vin) v(vout)} \
    {last time=3.240000e-10 v(vin)=1.800000e+00 i(vin)=-1.625740e-04 v(vout)=1.474852e+00} \
    {measurements prop_in_out=6.303792e-11 trans_out=1.257839e-10}]]

file delete -force $charlib_tmp
cleanupTests
