# Bench run times from signoff's run folders: first file written to last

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
        # a deck bench starts with its run.sp, a command bench with its command line
        set first ""
        foreach name {run.sp command.log.cmd} {
            if {$run ne "" && [file exists [file join $run $name]]} {
                set first [file join $run $name]
                break
            }
        }
        if {$first eq ""} {
            error "no run at $corner under $bench"
        }
        set start [file mtime $first]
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
