package require Tcl 8.6

namespace eval strand::runner {
    # worker's .spiceinit
    variable spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n"
    # Any line that is neither a result nor one of these known notes fails the deck.
    variable known {
        {^$}
        {^\*+$}
        {^\*\* ngspice-45 : Circuit level simulation program$}
        {^Note: Compatibility modes selected: hs a$}
        {^Circuit: .*$}
        {^option SCALE: Scale is set to 1e-06 for instance and model parameters$}
        {^Doing analysis at TEMP = [-+0-9.eE]+ and TNOM = [-+0-9.eE]+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^Using KLU as Direct Linear Solver$}
        {^No\. of Data Rows : [0-9]+$}
        {^[A-Za-z_][A-Za-z0-9_]*\s+=\s+[-+0-9.eE]+\s+targ=\s+[-+0-9.eE]+\s+trig=\s+[-+0-9.eE]+$}
        {^[A-Za-z_][A-Za-z0-9_]*\s+=\s+[-+0-9.eE]+(\s+at=\s+[-+0-9.eE]+)?$}
        {^[A-Za-z_][A-Za-z0-9_]*\s+=\s+[-+0-9.eE]+\s+from=\s+[-+0-9.eE]+\s+to=\s+[-+0-9.eE]+$}
        {^ngspice-45 done$}
        {^[0-9]+ ?: condition met: stop  when v\([a-z0-9_]+\) [<>] [-+0-9.eE]+$}
        {^doAnalyses: pause requested$}
        {^tran simulation interrupted$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
    }
    variable version ""
    variable filehash [dict create]
    variable fileincludes
    variable stats [dict create decks 0 cached 0 failed 0 core_seconds 0.0 jobs 0]
    variable pool
}

# An error that belongs to no cell, such as a missing model file or no ngspice, carries the
# error code STRAND SETUP, so that a flow stops on it instead of leaving a cell out.
proc strand::runner::setup_error {msg} {
    return -code error -errorcode {STRAND SETUP} $msg
}

# templates

# fill a project template
proc strand::runner::fill {who folder name map} {
    set path [file join [strand::root] $folder $name]
    if {![file readable $path]} { setup_error "$who: no template $path" }
    set f [open $path]; set text [read $f]; close $f
    set pairs {}
    dict for {k v} $map { lappend pairs @$k@ $v }
    set text [string map $pairs $text]
    if {[regexp {@[A-Z][A-Z0-9_]*@} $text left]} {
        error "$who: template $name: placeholder $left not filled"
    }
    return $text
}

# fill a deck template
proc strand::runner::template {name map} {
    return [fill runner decks $name $map]
}

# A corner may carry its own model text, which a bench under signoff takes from signoff's header.
proc strand::runner::modelcard {corner} {
    if {[dict exists $corner modeltext]} { return [dict get $corner modeltext] }
    foreach k {models section} {
        if {![dict exists $corner $k]} { error "runner: corner has no $k" }
    }
    return ".lib [dict get $corner models] [dict get $corner section]"
}

# cache key

proc strand::runner::sha256 {text} {
    set f [file tempfile tmp]
    fconfigure $f -translation binary -encoding utf-8
    puts -nonewline $f $text
    close $f
    set out [exec sha256sum $tmp]
    file delete $tmp
    return [lindex $out 0]
}

proc strand::runner::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version} out]} {
            # ngspice --version exits 0, so a failure without a version means there is no ngspice.
            if {![string match *ngspice-* $out]} { setup_error "runner: ngspice does not run: $out" }
        }
        if {![regexp {ngspice-[0-9][^\n]*} $out line]} { setup_error "runner: no ngspice version in: $out" }
        set version [string trim $line]
    }
    return $version
}

# paths of .lib and .include lines
proc strand::runner::includes {text dir} {
    set out {}
    foreach {line kind q path} [regexp -all -inline -line -nocase {^\s*\.(lib|include|inc)\s+("?)([^"\s]+)\2} $text] {
        # Skip a .lib line of one word, which opens a section rather than including a file.
        if {[string tolower $kind] eq "lib" && ![regexp {[/.]} $path]} continue
        if {[file pathtype $path] ne "absolute"} { set path [file join $dir $path] }
        lappend out [file normalize $path]
    }
    return $out
}

# model files, recursively
proc strand::runner::model_files {text dir {seen {}}} {
    variable fileincludes
    foreach path [includes $text $dir] {
        if {$path in $seen} continue
        if {![file readable $path]} { setup_error "runner: model file $path cannot be read" }
        lappend seen $path
        file stat $path st
        set stamp [list $st(mtime) $st(size)]
        if {![info exists fileincludes($path)] || [lindex $fileincludes($path) 0] ne $stamp} {
            set f [open $path]; set body [read $f]; close $f
            set fileincludes($path) [list $stamp [includes $body [file dirname $path]]]
        }
        foreach inc [lindex $fileincludes($path) 1] {
            if {$inc in $seen} continue
            set seen [model_files ".include $inc" [file dirname $path] $seen]
        }
    }
    return $seen
}

# Hash every model file's path and content, so that a kit updated in place misses the cache.
proc strand::runner::models_hash {text} {
    variable filehash
    set parts {}
    foreach path [lsort [model_files $text [pwd]]] {
        file stat $path st
        set stamp [list $st(mtime) $st(size)]
        if {![dict exists $filehash $path] || [lindex [dict get $filehash $path] 0] ne $stamp} {
            dict set filehash $path [list $stamp [lindex [exec sha256sum $path] 0]]
        }
        lappend parts "$path [lindex [dict get $filehash $path] 1]"
    }
    return [sha256 [join $parts \n]]
}

# Insert the key lines after the deck's title line. They name no path of the project, so the
# cache holds for any checkout.
proc strand::runner::keyed {text} {
    variable spiceinit
    set nl [string first \n $text]
    if {$nl < 0} { error "runner: a deck needs a title line and a body" }
    set title [string range $text 0 [expr {$nl - 1}]]
    set body [string range $text [expr {$nl + 1}] end]
    set lines [list $title \
        "* ngspice: [ngspice_version]" \
        "* models sha256: [models_hash $body]" \
        "* spiceinit sha256: [sha256 $spiceinit]"]
    return "[join $lines \n]\n$body"
}

# parser

# Parse one deck's output. In a tagged deck a job may print `R JOB notrigger = NAME` where its
# measurement NAME did not trigger, after ngspice's own lines saying why. That job's result is
# then {notrigger {NAME REASON ...}} with whatever else it measured, and the deck parses whole.
# In a constraint deck each search step prints `P JOB STEP = OFFSET DELAY` where the flop
# captured within the pushout, or `F JOB STEP = OFFSET ?DELAY?` where it did not, and the job's
# result holds them under `steps` as {STEP pass OFFSET DELAY} in the order printed. In a checked
# constraint deck each step prints `X JOB STEP = TIME` where its transient ended short of its
# stop, which fails the deck, so ngspice's giving up on a last step (`Timestep too small`) is
# taken there where no step printed it.
proc strand::runner::parse {output jobs {status 0} {tagged 0} {constraint 0} {checked 0}} {
    variable known
    set res [dict create]
    set n 0
    set reasons [dict create]
    foreach line [split $output \n] {
        incr n
        set line [string trimright $line \r]
        if {$checked && [regexp {^X (\S+) (\d+) = (\S+)$} $line -> job step time]} {
            error "line $n: job $job: step $step ended at $time s, short of its stop"
        }
        if {$checked && ([string match -nocase "*timestep too small*" $line] || $line eq "tran simulation(s) aborted")} continue
        if {$constraint && [regexp {^([PF]) (\S+) (\d+) = (\S+)(?: (\S+))?$} $line -> kind job step offset delay]} {
            if {![dict exists $jobs $job]} { error "line $n: step of unknown job $job" }
            if {![string is double -strict $offset] || ($delay ne "" && ![string is double -strict $delay])} {
                error "line $n: job $job: step $step has no number: $line"
            }
            if {$kind eq "P" && $delay eq ""} { error "line $n: job $job: passing step $step has no delay" }
            set steps [expr {[dict exists $res $job steps] ? [dict get $res $job steps] : {}}]
            if {[llength $steps] != $step} { error "line $n: job $job: step $step follows [llength $steps] steps" }
            lappend steps [list $step [expr {$kind eq "P"}] [expr {double($offset)}] [expr {$delay eq "" ? "" : double($delay)}]]
            dict set res $job steps $steps
            continue
        }
        if {$tagged && [regexp {^R (\S+) notrigger = (\S+)$} $line -> job name]} {
            if {![dict exists $jobs $job]} { error "line $n: result for unknown job $job" }
            if {$name ni [dict get $jobs $job]} { error "line $n: job $job: unknown measurement $name did not trigger" }
            if {![dict exists $reasons $name]} { error "line $n: job $job: $name did not trigger and ngspice gave no reason" }
            dict set res $job notrigger $name [dict get $reasons $name]
            dict unset reasons $name
            continue
        }
        if {$tagged} {
            # ngspice's reason, by the measurement it names
            if {[regexp {^Error: measure\s+(\S+)\s} $line -> name] || [regexp {^ meas tran (\S+) .* failed!$} $line -> name]} {
                if {![dict exists $reasons $name]} { dict set reasons $name [string trim $line] }
                continue
            }
        }
        if {[regexp {^R (\S+) (\S+) = (.*)$} $line -> job name value]} {
            if {![dict exists $jobs $job]} { error "line $n: result for unknown job $job" }
            if {$name ni [dict get $jobs $job]} { error "line $n: unknown result $name of job $job" }
            set value [string trim $value]
            if {$value eq "" || ![string is double -strict $value]} {
                error "line $n: job $job: $name has no value (a failed measurement): '$value'"
            }
            if {[dict exists $res $job $name]} { error "line $n: job $job: $name printed twice" }
            dict set res $job $name [expr {double($value)}]
            continue
        }
        if {[string match -nocase "*timestep too small*" $line]} { error "line $n: $line" }
        set ok 0
        foreach re $known { if {[regexp -- $re $line]} { set ok 1; break } }
        if {!$ok} { error "line $n: unexpected output: $line" }
    }
    if {$status != 0} { error "ngspice exited with status $status" }
    dict for {job names} $jobs {
        if {[dict exists $res $job notrigger]} continue
        foreach name $names {
            if {![dict exists $res $job $name]} { error "job $job: no result $name" }
        }
        if {$constraint && ![dict exists $res $job steps]} { error "job $job: no search step" }
    }
    return $res
}

# ngspice lines of a failed meas
variable strand::runner::measfail {
    {^Error: measure  (\S+)  (trig|targ)\((TRIG|TARG)\) : out of interval$}
    {^ meas tran (\S+) .* failed!$}
    {^Error: &(\S+): no such variable\.$}
    {^Warning: from checkvalid: vector .* is not available or has zero length\.$}
}

# Salvage the complete jobs of a deck that failed only by its own measurements. Any other fault
# gives none, since then no result can be trusted.
proc strand::runner::partial {output jobs status} {
    variable known
    variable measfail
    if {$status != 0} { return {} }
    set res [dict create]
    foreach line [split $output \n] {
        set line [string trimright $line \r]
        if {[regexp {^R (\S+) (\S+) = (.*)$} $line -> job name value]} {
            if {![dict exists $jobs $job] || $name ni [dict get $jobs $job]} { return {} }
            set value [string trim $value]
            if {[string is double -strict $value]} { dict set res $job $name [expr {double($value)}] }
            continue
        }
        set ok 0
        foreach re [concat $known $measfail] { if {[regexp -- $re $line]} { set ok 1; break } }
        if {!$ok} { return {} }
    }
    set out [dict create]
    dict for {job names} $jobs {
        set complete 1
        foreach name $names { if {![dict exists $res $job $name]} { set complete 0 } }
        if {$complete} { dict set out $job [dict get $res $job] }
    }
    return $out
}

# cache

proc strand::runner::cache_dir {} {
    if {[info exists ::env(STRAND_CACHE)] && $::env(STRAND_CACHE) ne ""} { return $::env(STRAND_CACHE) }
    return [file join [strand::root] build cache]
}

proc strand::runner::cache_path {key} {
    return [file join [cache_dir] [string range $key 0 1] $key]
}

proc strand::runner::cache_get {key} {
    set p [cache_path $key]
    if {![file exists $p]} { return "" }
    set f [open $p]; set t [read $f]; close $f
    return $t
}

proc strand::runner::cache_put {key res} {
    set p [cache_path $key]
    file mkdir [file dirname $p]
    set lines {}
    dict for {job names} $res {
        dict for {name v} $names {
            if {$name ne "steps"} { lappend lines "R $job $name = $v"; continue }
            foreach st $v {
                lassign $st k pass offset delay
                lappend lines [string trimright "[expr {$pass ? "P" : "F"}] $job $k = $offset $delay"]
            }
        }
    }
    set tmp $p.[pid].tmp
    set f [open $tmp w]; puts $f [join $lines \n]; close $f
    file rename -force $tmp $p
}

# worker pool

proc strand::runner::jobs {} {
    if {[info exists ::env(STRAND_JOBS)] && $::env(STRAND_JOBS) ne ""} {
        set n $::env(STRAND_JOBS)
        if {![string is integer -strict $n] || $n < 1} { setup_error "runner: STRAND_JOBS must be a whole number >= 1, not '$n'" }
        return $n
    }
    if {[catch {exec nproc} n]} { return 1 }
    return $n
}

proc strand::runner::progress {} {
    variable pool
    set msg [format "strand: %s: decks %d/%d done, %d cached, %d failed" [dict get $pool label] \
        [dict get $pool done] [dict get $pool total] [dict get $pool cached] [dict get $pool failed]]
    if {[info exists ::env(STRAND_QUIET)] && $::env(STRAND_QUIET) eq "1"} return
    puts -nonewline stderr "\r$msg"
    flush stderr
}

# run decks on the pool
proc strand::runner::run {decks args} {
    variable pool
    variable stats
    # With -nocache 1 a deck neither reads nor fills the cache, for a bench that must judge a
    # separate ngspice session.
    set opts [dict merge {-tolerant 0 -label ngspice -nocache 0} $args]
    set n [llength $decks]
    set results [lrepeat $n {}]
    set todo {}
    set keyedtexts {}
    set cached 0
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $decks $i]
        foreach k {name text jobs} { if {![dict exists $d $k]} { error "runner: deck $i has no $k" } }
        set text [keyed [dict get $d text]]
        set key [sha256 $text]
        lappend keyedtexts [list $text $key]
        set hit [expr {[dict get $opts -nocache] ? "" : [cache_get $key]}]
        if {$hit ne ""} {
            if {[catch {parse $hit [dict get $d jobs] 0 [dict exists $d tagged] [dict exists $d constraint] [dict exists $d checked]} res]} {
                error "runner: cached result of deck [dict get $d name] ($key) does not parse: $res"
            }
            lset results $i $res
            incr cached
            dict incr stats cached
            continue
        }
        lappend todo $i
    }
    set pool [dict create label [dict get $opts -label] total $n done $cached cached $cached failed 0 \
        running {} queue $todo errors {} failed_cells {}]
    set workers [jobs]
    # Give each worker its own folder under one per process, so that concurrent runs never share.
    set rundir [file join [strand::root] build run [pid]]
    for {set w 0} {$w < $workers} {incr w} {
        set wdir [file join $rundir w$w]
        file mkdir $wdir
        set f [open [file join $wdir .spiceinit] w]; puts -nonewline $f $strand::runner::spiceinit; close $f
    }
    set free {}
    for {set w 0} {$w < $workers} {incr w} { lappend free $w }
    variable outputs [dict create]
    variable finished 0
    progress
    while {[llength [dict get $pool queue]] > 0 || [dict size [dict get $pool running]] > 0} {
        while {[llength $free] > 0 && [llength [dict get $pool queue]] > 0} {
            set i [lindex [dict get $pool queue] 0]
            dict set pool queue [lrange [dict get $pool queue] 1 end]
            set w [lindex $free 0]; set free [lrange $free 1 end]
            set wdir [file join $rundir w$w]
            set f [open [file join $wdir deck.sp] w]
            puts -nonewline $f [lindex $keyedtexts $i 0]
            close $f
            set here [pwd]
            cd $wdir
            # Point SPICE_USERINIT_DIR at the worker's folder, so that ngspice never reads a
            # caller's .spiceinit. Keep stderr apart, since its notes can land in the middle of
            # a result line on stdout.
            set ch [open [list |env SPICE_USERINIT_DIR=$wdir ngspice -b deck.sp 2> [file join $wdir stderr.txt]] r]
            cd $here
            fconfigure $ch -blocking 0 -translation auto
            dict set pool running $ch [list $i $w [clock milliseconds]]
            dict set outputs $ch ""
            fileevent $ch readable [list strand::runner::readable $ch]
        }
        vwait strand::runner::finished
        # collect ended channels
        foreach ch [dict keys [dict get $pool running]] {
            if {![dict exists $pool ended $ch]} continue
            lassign [dict get $pool running $ch] i w t0
            set status [dict get $pool ended $ch]
            dict unset pool ended $ch
            dict set pool running [dict remove [dict get $pool running] $ch]
            lappend free $w
            set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
            dict set stats core_seconds [expr {[dict get $stats core_seconds] + $secs}]
            dict incr stats decks
            set d [lindex $decks $i]
            dict incr stats jobs [dict size [dict get $d jobs]]
            # counts by caller label
            set lab [dict get $opts -label]
            set nj [dict size [dict get $d jobs]]
            set prev [expr {[dict exists $stats by_label $lab] ? [dict get $stats by_label $lab] : {0 0 0.0}}]
            dict set stats by_label $lab [list [expr {[lindex $prev 0] + 1}] [expr {[lindex $prev 1] + $nj}] [expr {[lindex $prev 2] + $secs}]]
            set out [dict get $outputs $ch]
            dict unset outputs $ch
            set f [open [file join $rundir w$w stderr.txt]]; append out \n [read $f]; close $f
            if {[catch {parse $out [dict get $d jobs] $status [dict exists $d tagged] [dict exists $d constraint] [dict exists $d checked]} res]} {
                dict incr pool failed
                dict incr stats failed
                # keep failed deck and output
                set keep [file join [strand::root] build failed]
                file mkdir $keep
                set key [lindex $keyedtexts $i 1]
                set f [open $keep/$key.sp w]; puts -nonewline $f [lindex $keyedtexts $i 0]; close $f
                set f [open $keep/$key.out w]; puts -nonewline $f $out; close $f
                set msg "deck [dict get $d name] failed ([file join build failed $key].sp): $res"
                if {[dict get $opts -tolerant]} {
                    # hand back the complete jobs
                    set part [dict create __error__ $msg]
                    dict for {job vals} [partial $out [dict get $d jobs] $status] { dict set part $job $vals }
                    lset results $i $part
                } else {
                    dict lappend pool errors $msg
                    dict lappend pool failed_cells [expr {[dict exists $d cell] ? [dict get $d cell] : ""}] $msg
                }
            } else {
                if {![dict get $opts -nocache]} { cache_put [lindex $keyedtexts $i 1] $res }
                lset results $i $res
            }
            dict incr pool done
            progress
        }
    }
    if {![info exists ::env(STRAND_QUIET)] || $::env(STRAND_QUIET) ne "1"} { puts stderr "" }
    file delete -force $rundir
    if {[llength [dict get $pool errors]] > 0} {
        error "runner: [llength [dict get $pool errors]] deck(s) failed:\n[join [dict get $pool errors] \n]" \
            "" [failure_code [dict get $pool failed_cells]]
    }
    return $results
}

# Build the error code STRAND CELLS with each cell's first message, which lets a flow leave
# those cells out and go on. A failure that names no cell gives STRAND FAILED and stops the flow.
proc strand::runner::failure_code {pairs} {
    set cells [dict create]
    foreach {cell msg} $pairs {
        if {$cell eq ""} { return [list STRAND FAILED] }
        if {![dict exists $cells $cell]} { dict set cells $cell $msg }
    }
    return [list STRAND CELLS $cells]
}

proc strand::runner::readable {ch} {
    variable pool
    variable outputs
    variable finished
    set data [read $ch]
    dict append outputs $ch $data
    if {[eof $ch]} {
        fileevent $ch readable {}
        fconfigure $ch -blocking 1
        set status 0
        if {[catch {close $ch} msg opts]} {
            set code [dict get $opts -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set status [lindex $code 2]
            } elseif {[lindex $code 0] eq "CHILDKILLED"} {
                set status "killed by [lindex $code 2]"
            } else {
                # stderr goes to a file of its own, so any other close error is a fault.
                set status "close: $msg"
            }
        }
        dict set pool ended $ch $status
        incr finished
    }
}

# this process's run counters
proc strand::runner::stats {} {
    variable stats
    return $stats
}
