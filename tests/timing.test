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

unset -nocomplain env(STRAND_QUIET)
cleanupTests
