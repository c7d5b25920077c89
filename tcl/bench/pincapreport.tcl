namespace eval strand::report {}

# The views of the pincap bench's log text, one dict each.
proc strand::report::pincap_views {text where} {
    set rows {}
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^pin (\S+) (\S+) "([^"]*)": (tree|mesh)( to a rail)?, (\S+), y1 (\S+) fF, AC (\S+) fF, G (\S+) mS, difference (\S+) fF, (\S+) of the bound; y3 term (\S+) of y1$} \
                $line -> cell pin state kind rail method y1 cac g diff share term]} {
            lappend rows [dict create cell $cell pin $pin state $state y1 $y1 ac $cac share $share]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string match "pin *" $line]} {
            error "report: $where: cannot read '$line'"
        }
    }
    foreach name {pins views worst_share} {
        if {![dict exists $figures $name]} { error "report: $where prints no $name" }
    }
    if {[llength $rows] != [dict get $figures views]} { error "report: $where has [llength $rows] view lines for [dict get $figures views] views" }
    return [list $rows $figures]
}

# capacitance of every pin that has one in a Liberty's cells, dict cell -> pin -> fF
proc strand::report::pin_caps {cells} {
    set out [dict create]
    dict for {cell body} $cells {
        foreach pin [strand::bench::items $body group pin] {
            set c [strand::bench::simple [lindex $pin 3] capacitance]
            if {$c ne ""} { dict set out $cell [lindex $pin 2 0] [expr {$c * 1e3}] }
        }
    }
    return $out
}

# The pin capacitance section: per cell and pin, y1 and the AC value formed as the library forms
# its pin capacitance, against the plain library's charge over swing and the shipped value. The
# views come from LOG, the bench's log of a signoff run, or with -direct 1 from a run of the
# bench. Returns markdown lines.
proc strand::report::pincap_section {args} {
    set o [dict merge [dict create -corner tt_025C_1v80 -log "" -direct 0 \
        -plain [file join [strand::root] liberty plain tt_025C_1v80 strand_hd.lib]] $args]
    set corner [dict get $o -corner]
    if {[dict get $o -direct]} {
        set where "a run of the pincap bench"
        set text [exec tclsh [file join [strand::root] bin strand-scout] bench pincap -kind rc -corner $corner 2>@ stderr]
        set source "a run of `bin/strand-scout bench pincap -kind rc` at $corner"
    } else {
        set log [dict get $o -log]
        set source "the `pincap` bench's log $log"
        if {$log eq ""} {
            set log [file join [strand::root] build signoff hd_rc spec pincap $corner command.log]
            set source "the `pincap` bench of the last `signoff run signoff/hd_rc.toml` at $corner"
        }
        if {![file readable $log]} { error "report: no $log (run signoff run signoff/hd_rc.toml, or take -direct 1)" }
        set where $log
        set text [slurp $log]
    }
    lassign [pincap_views $text $where] rows figures

    # the two ends of each swing, paired by the rest of the state
    set byswing [dict create]
    set byfigure [dict create]
    foreach r $rows {
        set key [list [dict get $r cell] [dict get $r pin]]
        set side [lsearch -all -inline -not -glob [dict get $r state] "[dict get $r pin]=*"]
        dict lappend byswing $key [list $side [dict get $r y1] [dict get $r ac]]
        set share [dict get $r share]
        if {![dict exists $byfigure $key] || [dict get $byfigure $key] < $share} { dict set byfigure $key $share }
    }

    set cells [lsort -unique [lmap key [dict keys $byswing] {lindex $key 0}]]
    set plain [pin_caps [strand::proof::read_ours [dict get $o -plain]]]
    set shipfile [dict get [strand::corner::load $corner] shipped]
    set shipped [pin_caps [strand::proof::read_shipped $shipfile $cells]]

    set L {}
    lappend L "## Pin capacitance" ""
    lappend L "Generated from $source." ""
    lappend L "Each input is viewed at every input state with its own level at 0 and at 1, and ebufn_4's Z with its driver off (TE_B = 1) at each value of A, held at 0 and at 1. y1 is the first admittance moment of the pin's driving-point view of the full extraction, and the AC value is Im(Y)/w of an ngspice AC run of the same extraction at the same state at 1 MHz. Both are formed as the rc library forms its pin capacitance: the mean of the two ends of the swing in each side state, the largest over the side states. Each view is held to max(2%, 0.05 fF); the share is the worst over the pin's views. The plain library's value is the charge over a full swing on the kit netlist, divided by VDD, and the shipped value is the kit Liberty's." ""
    lappend L "| cell | pin | views | y1 (fF) | AC (fF) | worst share | plain, charge (fF) | shipped (fF) |" "|---|---|---|---|---|---|---|---|"
    dict for {key ends} $byswing {
        lassign $key cell pin
        set sides [dict create]
        foreach e $ends {
            lassign $e side y1 ac
            dict lappend sides $side [list $y1 $ac]
        }
        set y1max -Inf
        set acmax -Inf
        dict for {side pair} $sides {
            if {[llength $pair] != 2} { error "report: $where: $cell $pin at $side has [llength $pair] ends of its swing, not 2" }
            lassign $pair a b
            set y1max [expr {max($y1max, ([lindex $a 0] + [lindex $b 0]) / 2.0)}]
            set acmax [expr {max($acmax, ([lindex $a 1] + [lindex $b 1]) / 2.0)}]
        }
        foreach {name d} [list "the plain library" $plain "the shipped library" $shipped] {
            if {![dict exists $d $cell $pin]} { error "report: $name has no capacitance for $cell $pin" }
        }
        lappend L [format "| %s | %s | %d | %.4f | %.4f | %.3f | %.4f | %.4f |" [short $cell] $pin [llength $ends] \
            $y1max $acmax [dict get $byfigure $key] [dict get $plain $cell $pin] [dict get $shipped $cell $pin]]
    }
    lappend L ""
    lappend L [format "Over %d views of %d pins the worst lies at %s of the bound." \
        [dict get $figures views] [dict get $figures pins] [dict get $figures worst_share]] ""
    return $L
}
