# Runs every tests/*.test; exits 1 when any test fails

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
if {[info exists ::env(TMPDIR)]} {
    configure -tmpdir [file join $::env(TMPDIR) cutsail_tests]
} else {
    configure -tmpdir /tmp/cutsail_tests
}
configure -testdir $here {*}$argv

# Known misses are listed with their reasons; their constraints stay off
set misses_path [file join $here known_misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    set misses [string trim [read $channel]]
    close $channel
    if {$misses ne ""} {
        puts "Known misses (skipped, see known_misses.txt):"
        foreach line [split $misses \n] {
            if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
                puts "  $line"
            }
        }
    }
}

# The totals are cleared once printed, so keep a copy
proc tcltest::cleanupTestsHook {} {
    set ::total $tcltest::numTests(Total)
}

set failed [runAllTests]
if {![info exists ::total] || $::total == 0} {
    puts "no tests ran"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
