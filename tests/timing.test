lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require strand
package require tcltest 2.5
namespace import ::tcltest::*

set env(STRAND_QUIET) 1
set corner [strand::corner::load tt_025C_1v80]
set inv [strand::netlist::read sky130_fd_sc_hd__inv_1 [dict get [strand::corner::kit] spice]]
# inv_1's logic by hand, so no logic run is needed
dict set inv inputs A
dict set inv outputs Y
dict set inv truth Y {1 0}
dict set inv arcs [list [dict create related A pin Y sense negative_unate state {} when "" sdf_cond ""]]
set arc [lindex [dict get $inv arcs] 0]

test timing-maxcap-1 {max_capacitance: a separate transient at that load gives default_max_transition within 2%} -body {
    set c [dict get [strand::timing::max_capacitance [list $inv] $corner] sky130_fd_sc_hd__inv_1 0]
    set r [lindex [strand::timing::simulate $corner [list [dict create rec $inv arc $arc slew $strand::timing::min_slew load $c]] check] 0]
    set tr [expr {max([dict get $r rise_transition], [dict get $r fall_transition])}]
    set want [dict get $corner header default_max_transition]
    set err [expr {abs($tr - $want) / $want}]
    if {$err > 0.02} { error "transition $tr ns at $c pF, want $want ns ([format %.2f [expr {100 * $err}]]%)" }
    expr {$c > 0.01 && $c < 1.0}
} -result 1

test timing-pincap-1 {inv_1's pin capacitance (charge over swing) against an AC run at low frequency} -body {
    set pc [dict get [strand::timing::pincap [list $inv] $corner] sky130_fd_sc_hd__inv_1 A]
    # AC at 1 MHz with A biased at 19 points from 0 to VDD and Y free, so the output follows at DC
    # as in a slow swing. With C(V) = Im(I)/(2 pi f), the charge over a full swing divided by the
    # swing is the mean of C(V) over V, taken by trapezoids.
    set jobs ""
    set names [dict create]
    set n 18
    for {set k 0} {$k <= $n} {incr k} {
        set v [expr {1.8 * $k / $n}]
        append jobs "alter va dc = $v\nac lin 1 1e6 1e6\nlet c$k = imag(i(va)) / (2 * 3.14159265358979 * 1e6)\nlet c$k = -c$k\necho \"R ac c$k = \$&c$k\"\ndestroy all\n"
        dict lappend names ac c$k
    }
    set deck "* pin capacitance by AC, inv_1\n[strand::runner::modelcard $corner]\n[dict get $inv text]\n.temp 25\n.option noinit\nVS_vpwr vpwr 0 1.8\nVS_vpb vpb 0 1.8\nVS_vgnd vgnd 0 0\nVS_vnb vnb 0 0\nVA a 0 DC 0 AC 1\nXDUT a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1\n.control\nset norefvalue\n$jobs\nquit\n.endc\n.end\n"
    set r [dict get [lindex [strand::runner::run [list [dict create name ac text $deck jobs $names]]] 0] ac]
    set sum 0.0
    for {set k 0} {$k <= $n} {incr k} {
        set w [expr {($k == 0 || $k == $n) ? 0.5 : 1.0}]
        set sum [expr {$sum + $w * [dict get $r c$k]}]
    }
    set cac [expr {$sum / $n * 1e12}]
    set ctr [dict get $pc capacitance]
    set err [expr {abs($ctr - $cac) / $cac}]
    # The tolerance is 10% because the 50 ps transient swing is not quasi-static and the AC run
    # is. A factor of 2 or a swapped sign still fails by far.
    if {$err > 0.10} { error "charge over swing $ctr pF, AC $cac pF ([format %.1f [expr {100 * $err}]]%)" }
    list [expr {$ctr > 0}] [expr {[dict get $pc rise] > 0 && [dict get $pc fall] > 0}]
} -result {1 1}

# flip-flops

# the shipped cell group, parsed
proc shipped_cell {corner cell} {
    set f [open [dict get $corner shipped]]; set text [read $f]; close $f
    set starts [regexp -all -indices -inline {\mcell\s*\(\s*"?sky130_[^"()\s]*"?\s*\)} $text]
    set at [lsearch -regexp [lmap s $starts {string range $text {*}$s}] "\"?$cell\"?\\s*\\)$"]
    if {$at < 0} { error "the shipped library has no cell $cell" }
    set a [lindex $starts $at 0]
    set b [expr {$at + 1 < [llength $starts] ? [lindex $starts [expr {$at + 1}] 0] - 1 : "end"}]
    set items [strand::corner::parse_header "library (shipped) \{\n[string range $text $a $b]" "shipped $cell"]
    return [lindex [lsearch -inline -index 1 $items cell] 3]
}

# a pin's capacitance in the shipped cell
proc shipped_capacitance {body pin} {
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin" || [lindex $it 2] ne $pin} continue
        return [lindex [lsearch -inline -index 1 [lindex $it 3] capacitance] 2]
    }
    error "the shipped cell has no pin $pin"
}

set dff [strand::logic::run [strand::ccc::build [strand::netlist::read sky130_fd_sc_hd__dfxtp_1 [dict get [strand::corner::kit] spice]]] $corner]
set dff_built [strand::timing::seq_pincap_decks [list $dff] $corner]

test timing-seqpincap-1 {dfxtp_1: pin capacitance with the stored value within a factor of 2 of the shipped CLK and D} -body {
    set res [strand::runner::run [lindex $dff_built 0] -label "seq pin capacitance"]
    set dff_res $res
    set pc [dict get [strand::timing::seq_pincap_collect $corner $dff_built $res] sky130_fd_sc_hd__dfxtp_1]
    set body [shipped_cell $corner sky130_fd_sc_hd__dfxtp_1]
    set out {}
    foreach pin {CLK D} {
        set ours [dict get $pc $pin capacitance]
        set ship [shipped_capacitance $body $pin]
        lappend out $pin [expr {$ours > $ship / 2 && $ours < $ship * 2}] \
            [expr {abs($ours - ([dict get $pc $pin rise] + [dict get $pc $pin fall]) / 2) < 1e-12}]
    }
    list [dict keys $pc] [llength [lindex $dff_built 0]] [llength [lindex $dff_built 1]] {*}$out
} -result {{CLK D} 4 16 CLK 1 1 D 1 1}

test timing-seqpincap-2 {dfxtp_1: decks by clock level and stored value, .nodeset on that level's storage nodes} -body {
    set out {}
    foreach d [lindex $dff_built 0] {level stored} {0 0 0 1 1 0 1 1} {
        set ns [lsort [regexp -all -inline -line {^\.nodeset .*$} [dict get $d text]]]
        set want [lsort [lmap {n l} [dict get $dff storage $level $stored] {format ".nodeset v(xdut.%s)=%s" $n [expr {$l ? 1.8 : 0}]}]]
        lappend out [expr {$ns eq $want}] [dict size [dict get $d jobs]]
    }
    set out
} -result {1 4 1 4 1 4 1 4}

# Without its .nodeset the transient's operating point with CLK low settles at Q = !D, so the
# first swing of the deck of CLK low and stored value 0, CLK rising with D low, starts at Q high.
test timing-seqpincap-3 {a side state whose .nodeset is removed is caught when Q starts at the other level} -body {
    set decks [lindex $dff_built 0]
    set text [dict get [lindex $decks 0] text]
    set map {}
    foreach line [regexp -all -inline -line {^\.nodeset .*$} $text] { lappend map $line\n "" }
    set bare [dict replace [lindex $decks 0] text [string map $map $text]]
    set r [lindex [strand::runner::run [list $bare] -nocache 1 -label "seq pin capacitance, no nodeset"] 0]
    set code [catch {strand::timing::seq_pincap_collect $corner $dff_built [lreplace $dff_res 0 0 $r]} msg opts]
    list $code [regexp {^\.nodeset } [dict get $bare text]] [lrange [dict get $opts -errorcode] 0 1] $msg
} -result {1 0 {STRAND CELLS} {timing: sky130_fd_sc_hd__dfxtp_1 CLK rise, side state !D, stored value 0: Q starts at 1.8 V, not at level 0, so the stored value was not held}}

# clock to output

# a shipped CLK to output table of the cell, as index_1, index_2 and values
proc shipped_clock_table {body pin kind} {
    foreach it $body {
        if {[lrange $it 0 1] ne {group pin} || [lindex $it 2] ne $pin} continue
        foreach t [lindex $it 3] {
            if {[lrange $t 0 1] ne {group timing}} continue
            set simple [dict create]
            foreach s [lindex $t 3] { if {[lindex $s 0] eq "simple"} { dict set simple [lindex $s 1] [lindex $s 2] } }
            if {[dict get $simple timing_type] ne "rising_edge" || [dict get $simple related_pin] ne "CLK"} continue
            foreach g [lindex $t 3] {
                if {[lrange $g 0 1] ne [list group $kind]} continue
                set out [dict create]
                foreach c [lindex $g 3] {
                    set rows [lmap r [lindex $c 2] {lmap v [split $r ,] {expr {double([string trim $v])}}}]
                    dict set out [lindex $c 1] [expr {[lindex $c 1] eq "values" ? $rows : [lindex $rows 0]}]
                }
                return $out
            }
        }
    }
    error "the shipped cell has no $kind from CLK to $pin"
}

# the flip-flop on a 2 x 2 starting grid
source [file join [file dirname [file normalize [info script]]] cases flop_clock.tcl]
set ffcode [catch {flop_clock_run $corner} ffboth]
lassign [expr {$ffcode ? [list {} $ffboth] : $ffboth}] ff ffrun
set fftable [expr {$ffcode ? {} : [lindex [dict get $ffrun tables] 0]}]

test timing-clock-1 {dfxtp_1: one CLK to Q table, every entry positive and larger at the larger load} -body {
    if {$ffcode} { error $ffrun }
    set out [list [dict keys [dict get $ffrun max_capacitance]] [llength [dict get $ffrun tables]] \
        [dict get $ffrun left_out] [llength [dict get $ffrun groups]] [llength [dict get $ffrun probes]]]
    set head {}
    foreach k {related pin sense type when sdf_cond} { lappend head $k [dict get $fftable $k] }
    lappend out $head
    set bad {}
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        foreach row [dict get $fftable $k] x1 [dict get $fftable index_1] {
            set last 0.0
            foreach v $row x2 [dict get $fftable index_2] {
                if {!($v > $last)} { lappend bad "$k $v ns at $x1 ns, $x2 pF" }
                set last $v
            }
        }
    }
    lappend out $bad
} -result {Q 1 {} 1 1 {related CLK pin Q sense non_unate type rising_edge when {} sdf_cond {}} {}}

test timing-clock-2 {dfxtp_1: cell_rise and cell_fall within a factor of 1.5 of the shipped tables at each index point} -body {
    if {$ffcode} { error $ffrun }
    set body [shipped_cell $corner sky130_fd_sc_hd__dfxtp_1]
    set off {}
    foreach k {cell_rise cell_fall} {
        set ship [shipped_clock_table $body Q $k]
        foreach row [dict get $fftable $k] x1 [dict get $fftable index_1] {
            foreach v $row x2 [dict get $fftable index_2] {
                set want [strand::grid::bilinear [dict get $ship index_1] [dict get $ship index_2] [dict get $ship values] $x1 $x2]
                if {$v > 1.5 * $want || $v < $want / 1.5} { lappend off [format "%s at %g ns, %g pF: %.4f ns, shipped %.4f ns" $k $x1 $x2 $v $want] }
            }
        }
    }
    set off
} -result {}

# The state is written by a clock pulse with D at the old value, and D then moves 2 ns before
# the measured edge, so that no .nodeset and none of the flow's decks take part.
test timing-clock-3 {dfxtp_1: a hand-written transient agrees with the largest index point within 2% or 2 ps} -body {
    if {$ffcode} { error $ffrun }
    set x1 [lindex [dict get $fftable index_1] end]; set x2 [lindex [dict get $fftable index_2] end]
    set h [dict get $corner header]
    set R [expr {$x1 * 1e-9 * [dict get $h slew_derate_from_library] / (([dict get $h slew_upper_threshold_pct_rise] - [dict get $h slew_lower_threshold_pct_rise]) / 100.0)}]
    set tc 3e-9; set te [expr {$tc + $R}]
    set jobs ""
    set names [dict create]
    foreach {edge d0 d1} {rise 0 1.8 fall 1.8 0} {
        append jobs "alter vd pwl = \[ 0 $d0 1e-9 $d0 1.02e-9 $d1 \]\ntran 1e-12 [expr {$te + 3e-9}] 0 1e-12\n"
        append jobs "meas tran d trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 $edge=1\necho \"R hand $edge = \$&d\"\ndestroy all\n"
        dict lappend names hand $edge
    }
    set deck "* clock to output after a written state, dfxtp_1\n[strand::runner::modelcard $corner]\n[dict get $ff text]\n.temp 25\n.option noinit\nVS_vpwr vpwr 0 1.8\nVS_vpb vpb 0 1.8\nVS_vgnd vgnd 0 0\nVS_vnb vnb 0 0\nVCLK clk 0 PWL(0 0 0.2e-9 0 0.22e-9 1.8 0.6e-9 1.8 0.62e-9 0 $tc 0 $te 1.8)\nVD d 0 PWL(0 0 1 0)\nXDUT clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1\nCLOAD q 0 [expr {$x2 * 1e-12}]\n.control\nset norefvalue\nsave v(clk) v(q)\n$jobs\nquit\n.endc\n.end\n"
    set r [dict get [lindex [strand::runner::run [list [dict create name hand text $deck jobs $names]] -nocache 1 -label "clock to output by hand"] 0] hand]
    set out {}
    foreach edge {rise fall} {
        set ours [lindex [dict get $fftable cell_$edge] end end]
        set ref [expr {[dict get $r $edge] * 1e9}]
        set ok [expr {abs($ours - $ref) <= max(0.02 * $ref, 0.002)}]
        if {!$ok} { error [format "cell_%s %.4f ns, by hand %.4f ns" $edge $ours $ref] }
        lappend out $edge $ok
    }
    set out
} -result {rise 1 fall 1}

# dfxtp_1 cannot show this, since without .nodeset its operating point with CLK low has Q = !D,
# which is the stored value of both its moving states. sdfxtp_1's has Q high at !D&SCD&SCE.
proc bare_clock_deck {corner rec which label joblines} {
    set text [strand::timing::clock_deck $corner $rec $which $label $joblines]
    lappend ::bare_removed [llength [regexp -all -inline -line {^\.nodeset .*$} $text]]
    return [regsub -all -line {^\.nodeset .*\n} $text ""]
}

test timing-clock-4 {a clock edge whose Q does not start at the stored value fails its cell by name} -body {
    set sff [lindex [strand::flow::sequential_round {sky130_fd_sc_hd__sdfxtp_1} $corner 0] 0]
    set state [lindex [dict get [lindex [strand::timing::edge_arcs $sff] 0] rise_states] 0]
    set it [dict create rec $sff pin Q edge rise state $state slew 0.02 load 0.002]
    set ::bare_removed {}
    set code [catch {strand::timing::run_jobs $corner [list $it] "clock to output, no nodeset" {timing c} \
        strand::timing::clock_group [list strand::timing::clock_job $corner] [list bare_clock_deck $corner] \
        [list strand::timing::clock_judge $corner] strand::timing::clock_describe [dict create tagged 1] {-nocache 1}} msg opts]
    list $code $::bare_removed [lrange [dict get $opts -errorcode] 0 1] [dict keys [lindex [dict get $opts -errorcode] 2]] $msg
} -result {1 2 {STRAND CELLS} sky130_fd_sc_hd__sdfxtp_1 {timing: sky130_fd_sc_hd__sdfxtp_1 CLK->Q rise at !D&SCD&SCE&!IQ, slew 0.02 ns, load 0.002 pF: Q starts at 1.8 V, not at level 0, so the stored value was not held}}

test timing-clock-5 {dfxtp_1: at max_capacitance and the least slew the slower Q transition is default_max_transition within 2%} -body {
    if {$ffcode} { error $ffrun }
    set c [dict get $ffrun max_capacitance Q]
    set pair [lindex [strand::timing::pairs $ffrun [lindex [strand::timing::edge_arcs $ffrun] 0]] 1]
    set r [lindex [strand::timing::seq_simulate $corner [list [dict create rec $ffrun pin Q pair $pair slew $strand::timing::min_slew load $c]] check] 0]
    set tr [expr {max([dict get $r rise_transition], [dict get $r fall_transition])}]
    set want [dict get $corner header default_max_transition]
    set err [expr {abs($tr - $want) / $want}]
    if {$err > 0.02} { error "transition $tr ns at $c pF, want $want ns ([format %.2f [expr {100 * $err}]]%)" }
    expr {$c > 0.01 && $c < 1.0}
} -result 1

unset -nocomplain env(STRAND_QUIET)
cleanupTests
