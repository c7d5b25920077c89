namespace eval strand::sta {}

# run a script of sta/ with variables set
proc strand::sta::run {who script vars} {
    set exe [auto_execok sta]
    if {$exe eq ""} { error "$who: no sta (OpenSTA) on the PATH" }
    set path [file join [strand::root] sta $script]
    if {![file isfile $path]} { error "$who: no $path" }
    set text ""
    dict for {var value} $vars { append text [list set $var $value] \n }
    append text [list source $path] \n
    set f [file tempfile tmp /tmp/strand_sta.tcl]
    puts -nonewline $f $text
    close $f
    try {
        set status [catch {exec {*}$exe -no_init -no_splash -exit $tmp 2>@1} out opts]
    } finally {
        file delete $tmp
    }
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "$who: sta exited with status [lindex $code 2]:\n$out"
        }
        error "$who: sta failed: $out"
    }
    return $out
}
