if {![info exists strand_libs]} {
    if {![info exists ::env(STRAND_LIBS)] || [string trim $::env(STRAND_LIBS)] eq ""} {
        puts "read_libs: no Liberty named (set strand_libs or STRAND_LIBS)"
        exit 1
    }
    set strand_libs $::env(STRAND_LIBS)
}
set strand_read_log [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    strand_read_libs.[pid].log]
foreach strand_lib $strand_libs {
    if {![file readable $strand_lib]} {
        puts "read_libs: $strand_lib cannot be read"
        exit 1
    }
    # Log each read and fail on any message it prints, warnings included.
    log_begin $strand_read_log
    set strand_rc [catch {read_liberty $strand_lib} strand_msg]
    log_end
    set strand_f [open $strand_read_log]
    set strand_logged [string trim [read $strand_f]]
    close $strand_f
    file delete $strand_read_log
    if {$strand_rc} {
        puts "read_libs: $strand_lib: read_liberty failed: $strand_msg"
        exit 1
    }
    if {$strand_logged ne ""} {
        puts "read_libs: $strand_lib: read_liberty printed:"
        puts $strand_logged
        exit 1
    }
}
unset strand_lib strand_rc strand_msg strand_logged strand_f strand_read_log
