# Bench run times from signoff's run folders: deck written to last file written

proc main {folder corner} {
    set benches [lsort [glob -nocomplain -directory $folder -type d *]]
    if {[llength $benches] == 0} {
        error "no bench folders under $folder"
    }
    puts "| bench | run time at $corner (s) |"
    puts "|---|---|"
    foreach bench $benches {
        set run [file join $bench $corner]
        if {![file isdirectory $run]} {
            set run [lindex [lsort [glob -nocomplain -directory $bench -type d ${corner}*]] 0]
        }
        if {$run eq "" || ![file exists [file join $run run.sp]]} {
            error "no run at $corner under $bench"
        }
        set start [file mtime [file join $run run.sp]]
        set end $start
        foreach path [glob -directory $run *] {
            set end [expr {max($end, [file mtime $path])}]
        }
        puts [format "| %s | %d |" [file tail $bench] [expr {$end - $start}]]
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh run_times.tcl SPEC_FOLDER CORNER"
    exit 1
}
if {[catch {main {*}$argv} message]} {
    puts stderr "run_times: $message"
    exit 1
}
