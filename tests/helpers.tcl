# Shared by the test files

package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]

# Scratch files go to the system's temporary folder, not the working one
if {[info exists ::env(TMPDIR)]} {
    configure -tmpdir [file join $::env(TMPDIR) cutsail_tests]
} else {
    configure -tmpdir /tmp/cutsail_tests
}

proc case {name} {
    return [file join $::cases $name]
}

# "ok", or what was found against what was expected
proc near {value expected tolerance} {
    if {![string is double -strict $value]} {
        return "not a number: $value"
    }
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc near_relative {value expected tolerance} {
    return [near $value $expected [expr {abs($expected) * $tolerance}]]
}

# Runs a Tcl script in its own tclsh; returns {status stdout stderr}
proc run_tcl {path args} {
    close [file tempfile error_path]
    set status 0
    if {[catch {exec [info nameofexecutable] $path {*}$args 2> $error_path} out options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $out {} out
        } else {
            set status "exec failed: $out"
        }
    }
    set channel [open $error_path r]
    set err [read $channel]
    close $channel
    file delete $error_path
    return [list $status $out [string trim $err]]
}

proc run_script {script args} {
    return [run_tcl [file join $::root measure $script] {*}$args]
}

proc run_record {script args} {
    return [run_tcl [file join $::root scripts $script] {*}$args]
}

# Deterministic uneven time grid from 0 to t_stop, steps between half and
# one and a half of the mean
proc uneven_grid {t_stop mean_step} {
    set seed 12345
    set t 0.0
    set grid {}
    while {$t < $t_stop} {
        lappend grid $t
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set t [expr {$t + $mean_step * (0.5 + $seed / 2147483648.0)}]
    }
    lappend grid $t_stop
    return $grid
}
