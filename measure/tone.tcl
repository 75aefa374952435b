# Large-signal tone figures from transient runs

source [file join [file dirname [info script]] table.tcl]

namespace eval tone {}

# Uniform resampling over whole periods; the last sample sits one step before
# t_end, so the window repeats exactly.
proc tone::window {time values f0 t_end periods {points 128}} {
    if {!($f0 > 0)} {
        error "tone window: f0 must be positive, got $f0"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "tone window: periods must be a positive integer, got $periods"
    }
    if {![string is integer -strict $points] || $points < 2} {
        error "tone window: points must be an integer of 2 or more, got $points"
    }
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "tone window: time and values must be equal lists of 2 or more points"
    }

    set count [expr {$periods * $points}]
    set step [expr {1.0 / ($f0 * $points)}]
    set start [expr {$t_end - $count * $step}]
    set last [expr {$start + ($count - 1) * $step}]
    set slack [expr {1e-6 * $step}]
    set first_time [lindex $time 0]
    set last_time [lindex $time end]
    if {$first_time > $start + $slack || $last_time < $last - $slack} {
        error [format "tone window: data from %.4f ns to %.4f ns does not cover the window from %.4f ns to %.4f ns" \
                [expr {$first_time * 1e9}] [expr {$last_time * 1e9}] \
                [expr {$start * 1e9}] [expr {$t_end * 1e9}]]
    }

    # Linear interpolation, walking the data once
    set samples {}
    set j 0
    set end [expr {[llength $time] - 2}]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$start + $n * $step}]
        while {$j < $end && [lindex $time $j+1] < $t} {
            incr j
        }
        set t0 [lindex $time $j]
        set t1 [lindex $time $j+1]
        set v0 [lindex $values $j]
        set v1 [lindex $values $j+1]
        set fraction [expr {($t - $t0) / ($t1 - $t0)}]
        if {$fraction < 0.0} {
            set fraction 0.0
        } elseif {$fraction > 1.0} {
            set fraction 1.0
        }
        lappend samples [expr {$v0 + $fraction * ($v1 - $v0)}]
    }
    return $samples
}

# Phase is referred to the first sample of the window.
proc tone::harmonic {samples k periods} {
    set count [llength $samples]
    if {![string is integer -strict $k] || $k < 0} {
        error "tone harmonic: k must be a non-negative integer, got $k"
    }
    if {![string is integer -strict $periods] || $periods < 1 || $count % $periods != 0} {
        error "tone harmonic: $count samples do not hold $periods whole periods"
    }
    set bin [expr {$k * $periods}]
    if {$count == 0 || 2 * $bin >= $count} {
        error "tone harmonic: harmonic $k is at or above half the sample rate of a $count-sample window"
    }
    if {$k == 0} {
        set sum 0.0
        foreach x $samples {
            set sum [expr {$sum + $x}]
        }
        return [list [expr {$sum / $count}] 0]
    }

    set re 0.0
    set im 0.0
    set n 0
    set turn [expr {2.0 * acos(-1.0) / $count}]
    foreach x $samples {
        set angle [expr {$turn * (($bin * $n) % $count)}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im - $x * sin($angle)}]
        incr n
    }
    set amplitude [expr {2.0 * hypot($re, $im) / $count}]
    return [list $amplitude [expr {atan2($im, $re)}]]
}

proc tone::fundamental {time values f0 t_end periods} {
    set samples [window $time $values $f0 $t_end $periods]
    return [lindex [harmonic $samples 1 $periods] 0]
}

# The earlier window ends a whole number of periods before t_end, at least
# gap seconds back, so that a slow tail shows up; adjacent windows hide it.
proc tone::settled {time values f0 t_end periods gap {limit_db 0.05}} {
    set shift [expr {ceil($gap * $f0 - 1e-6) / $f0}]
    set earlier_end [expr {$t_end - $shift}]
    set late [fundamental $time $values $f0 $t_end $periods]
    set early [fundamental $time $values $f0 $earlier_end $periods]
    if {!($late > 0.0 && $early > 0.0)} {
        error [format "not settled: no fundamental in the windows ending at %.3f ns and %.3f ns" \
                [expr {$earlier_end * 1e9}] [expr {$t_end * 1e9}]]
    }
    set moved [expr {20.0 * log10($late / $early)}]
    if {abs($moved) > $limit_db} {
        error [format "not settled: fundamental moved %.4f dB between the windows ending at %.3f ns and %.3f ns" \
                $moved [expr {$earlier_end * 1e9}] [expr {$t_end * 1e9}]]
    }
    return $moved
}

# A second name of 0 stands for ground.
proc tone::peak_abs_difference {table pairs} {
    if {[llength $pairs] == 0} {
        error "tone peak_abs_difference: no pairs given"
    }
    set worst -1.0
    set worst_pair {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "tone peak_abs_difference: \"$pair\" is not a pair of column names"
        }
        lassign $pair name_a name_b
        set a [real_column $table $name_a]
        if {$name_b eq "0"} {
            set b [lrepeat [llength $a] 0.0]
        } else {
            set b [real_column $table $name_b]
        }
        foreach x $a y $b {
            set difference [expr {abs($x - $y)}]
            if {$difference > $worst} {
                set worst $difference
                set worst_pair $pair
            }
        }
    }
    return [list $worst $worst_pair]
}

proc tone::real_column {table name} {
    set values [table::column $table $name]
    if {[llength [lindex $values 0]] != 1} {
        error "column \"$name\" is complex; a transient column was expected"
    }
    return $values
}

# Command line
proc tone::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh tone.tcl FILE COLUMN F0 PERIODS"
    }
    lassign $arguments path name f0 periods
    if {![string is double -strict $f0] || !($f0 > 0)} {
        error "F0 must be a positive frequency in Hz, got \"$f0\""
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "PERIODS must be a positive integer, got \"$periods\""
    }
    set table [table::read $path]
    set time [table::column $table time]
    set values [real_column $table $name]
    set amplitude [fundamental $time $values $f0 [lindex $time end] $periods]
    puts [format "amplitude = %.6g" $amplitude]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {tone::main $::argv} message]} {
        puts stderr "tone: $message"
        exit 1
    }
}
