# Finished transient runs read again at earlier stop times

source [file join [file dirname [file dirname [file normalize [info script]]]] measure curve.tcl]

namespace eval settling {}

# The rows of a table up to t_stop, which must lie inside the run
proc settling::cut {table t_stop} {
    set time [table::column $table time]
    if {$t_stop > [lindex $time end] * (1 + 1e-9)} {
        error [format "stop %.3f ns lies past the end of the run at %.3f ns" \
                [expr {$t_stop * 1e9}] [expr {[lindex $time end] * 1e9}]]
    }
    set count 0
    foreach t $time {
        if {$t > $t_stop * (1 + 1e-9)} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error [format "stop %.3f ns lies before the run's first rows" [expr {$t_stop * 1e9}]]
    }
    set result [dict create]
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $count-1]
    }
    return $result
}

# A run read as if it had stopped at t_stop: output power, output phase on
# the source, and the bench's own settling test. gap is empty for half the
# run, as the short benches have it. The movement and the output are printed
# even where the test refuses the run, so the movement is taken again with
# no limit and a refused run is read again with no gap.
proc settling::read {table t_stop gap} {
    variable ::figures::f0
    variable ::figures::periods
    set part [cut $table $t_stop]
    set time [table::column $part time]
    set t_end [lindex $time end]
    set span [expr {$gap eq "" ? ($t_end - [lindex $time 0]) / 2 : $gap}]
    set output [figures::difference [table::column $part v(outp)] [table::column $part v(outn)]]
    set moved [tone::settled $time $output $f0 $t_end $periods $span 1e9]

    if {[catch {figures::powers $part $gap} result]} {
        if {![string match "not settled:*" $result]} {
            error $result
        }
        set settled 0
        set result [figures::powers $part 0]
    } else {
        set settled 1
    }
    set lead [curve::wrap [expr {[dict get $result output_phase] - [dict get $result source_phase]}]]
    return [dict create pout_dbm [dict get $result pout_dbm] phase_deg [expr {$lead * 180.0 / acos(-1.0)}] \
            moved_db $moved settled $settled]
}

# Every run at every stop, each against its whole run. One line a stop:
# stop, runs, runs refused, largest movement, largest change of output power
# and of phase, and the runs where the last two are largest.
proc settling::scan {paths stops gap} {
    set runs {}
    foreach path $paths {
        set table [table::read $path]
        set name [file join [file tail [file dirname $path]] [file rootname [file tail $path]]]
        set whole [read $table [lindex [table::column $table time] end] $gap]
        set readings {}
        foreach stop $stops {
            lappend readings [read $table $stop $gap]
        }
        lappend runs [list $name $whole $readings]
    }

    set rows {}
    set index 0
    foreach stop $stops {
        set refused 0
        set moved 0.0
        set power 0.0
        set phase 0.0
        set power_run ""
        set phase_run ""
        foreach run $runs {
            lassign $run name whole readings
            set reading [lindex $readings $index]
            if {![dict get $reading settled]} {
                incr refused
            }
            set moved [expr {max($moved, abs([dict get $reading moved_db]))}]
            set change [expr {abs([dict get $reading pout_dbm] - [dict get $whole pout_dbm])}]
            if {$power_run eq "" || $change > $power} {
                set power $change
                set power_run $name
            }
            set change [expr {abs([curve::wrap [expr {([dict get $reading phase_deg] - [dict get $whole phase_deg]) * acos(-1.0) / 180.0}]]) * 180.0 / acos(-1.0)}]
            if {$phase_run eq "" || $change > $phase} {
                set phase $change
                set phase_run $name
            }
        }
        lappend rows [list $stop [llength $runs] $refused $moved $power $power_run $phase $phase_run]
        incr index
    }
    return $rows
}

proc settling::number {text what} {
    if {![string is double -strict $text] || !($text > 0)} {
        error "$what must be a positive number of ns, got \"$text\""
    }
    return [expr {$text * 1e-9}]
}

proc settling::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh settling.tcl GAP STOPS TABLE... (GAP in ns or half, STOPS in ns with commas)"
    }
    set paths [lassign $arguments gap_text stop_text]
    set gap [expr {$gap_text eq "half" ? "" : [number $gap_text GAP]}]
    set stops [lmap text [split $stop_text ,] {number $text "a stop"}]

    set lines [list "| stop (ns) | runs | refused | largest movement (dB) | largest change of output (dB) | run | largest change of phase (deg) | run |" \
            "|---|---|---|---|---|---|---|---|"]
    foreach row [scan $paths $stops $gap] {
        lassign $row stop count refused moved power power_run phase phase_run
        lappend lines [format "| %g | %d | %d | %.4f | %.4f | %s | %.3f | %s |" \
                [expr {$stop * 1e9}] $count $refused $moved $power $power_run $phase $phase_run]
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [join [settling::main $::argv] \n]} message]} {
        puts stderr "settling: $message"
        exit 1
    }
}
