# Mixed-mode S-parameters and stability of the four-port

source [file join [file dirname [info script]] table.tcl]

namespace eval mixed {}

# Complex numbers as {re im}
proc mixed::plus {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc mixed::minus {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc mixed::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc mixed::scaled {a factor} {
    lassign $a ar ai
    return [list [expr {$ar * $factor}] [expr {$ai * $factor}]]
}

proc mixed::conjugate {a} {
    lassign $a ar ai
    return [list $ar [expr {-$ai}]]
}

proc mixed::magnitude {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

proc mixed::db {z} {
    set size [magnitude $z]
    if {!($size > 0.0)} {
        error "cannot express a zero magnitude in dB"
    }
    return [expr {20.0 * log10($size)}]
}

# Smm = M S M^T; rows of Smm are d1 d2 c1 c2
proc mixed::from_single {s4} {
    if {[llength $s4] != 4} {
        error "mixed from_single: expected 4 rows, got [llength $s4]"
    }
    foreach row $s4 {
        if {[llength $row] != 4} {
            error "mixed from_single: expected 4 entries per row, got [llength $row]"
        }
    }
    set h [expr {1.0 / sqrt(2.0)}]
    set m [list \
            [list $h -$h 0 0] \
            [list 0 0 $h -$h] \
            [list $h $h 0 0] \
            [list 0 0 $h $h]]

    set smm {}
    foreach row_m $m {
        set row {}
        foreach column_m $m {
            set sum {0.0 0.0}
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    set weight [expr {[lindex $row_m $i] * [lindex $column_m $j]}]
                    if {$weight != 0} {
                        set sum [plus $sum [scaled [lindex $s4 $i $j] $weight]]
                    }
                }
            }
            lappend row $sum
        }
        lappend smm $row
    }

    set dd [list [lrange [lindex $smm 0] 0 1] [lrange [lindex $smm 1] 0 1]]
    set cc [list [lrange [lindex $smm 2] 2 3] [lrange [lindex $smm 3] 2 3]]
    return [dict create dd $dd cc $cc]
}

# Edwards-Sinsky mu, input side
proc mixed::mu {s2} {
    lassign [lindex $s2 0] s11 s12
    lassign [lindex $s2 1] s21 s22
    set delta [minus [times $s11 $s22] [times $s12 $s21]]
    set below [expr {[magnitude [minus $s22 [times $delta [conjugate $s11]]]] \
            + [magnitude [times $s12 $s21]]}]
    set s11_size [magnitude $s11]
    set above [expr {1.0 - $s11_size * $s11_size}]

    # A port with no path through and a matched output has no unstable load
    # at all, so its mu is infinite; with |S11| = 1 as well it is 0/0.
    if {!($below > 0.0)} {
        if {$above > 0.0} {
            return Inf
        }
        error "mu is undefined: |S22 - Delta conj(S11)| + |S12 S21| is zero and |S11| is 1"
    }
    return [expr {$above / $below}]
}

proc mixed::read4 {path} {
    set table [table::read $path]
    set frequency [table::column $table frequency]
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            set values($i,$j) [table::column $table s_${i}_${j}]
            if {[llength [lindex $values($i,$j) 0]] != 2} {
                error "table $path: column s_${i}_${j} is not complex"
            }
        }
    }

    set points {}
    set n 0
    foreach f $frequency {
        set s4 {}
        foreach i {1 2 3 4} {
            set row {}
            foreach j {1 2 3 4} {
                lappend row [lindex $values($i,$j) $n]
            }
            lappend s4 $row
        }
        lappend points [list $f $s4]
        incr n
    }
    return $points
}

# Worst over a band; points are {frequency data} and the command is given data
proc mixed::extreme {sense points command f_low f_high} {
    set low [expr {$f_low * (1.0 - 1e-9)}]
    set high [expr {$f_high * (1.0 + 1e-9)}]
    set best {}
    foreach point $points {
        lassign $point f data
        if {$f < $low || $f > $high} {
            continue
        }
        set value [{*}$command $data]
        if {$best eq "" || ($sense eq "least" ? $value < $best : $value > $best)} {
            set best $value
            set best_f $f
        }
    }
    if {$best eq ""} {
        error [format "no point between %.4g GHz and %.4g GHz" \
                [expr {$f_low / 1e9}] [expr {$f_high / 1e9}]]
    }
    return [list $best $best_f]
}

proc mixed::least {points command f_low f_high} {
    return [extreme least $points $command $f_low $f_high]
}

proc mixed::largest {points command f_low f_high} {
    return [extreme largest $points $command $f_low $f_high]
}

proc mixed::nearest {points f} {
    set best {}
    foreach point $points {
        set distance [expr {abs([lindex $point 0] - $f)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set found $point
        }
    }
    if {$best eq ""} {
        error "no points"
    }
    return $found
}

# Figures for the command line
proc mixed::sdd11_db {s4} {
    return [db [lindex [dict get [from_single $s4] dd] 0 0]]
}

proc mixed::mu_dd {s4} {
    return [mu [dict get [from_single $s4] dd]]
}

proc mixed::mu_cc {s4} {
    return [mu [dict get [from_single $s4] cc]]
}

proc mixed::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh mixed.tcl HG_FILE LG_FILE"
    }
    lassign $arguments high_path low_path
    set high [read4 $high_path]
    set low [read4 $low_path]

    set lines {}
    lappend lines [format "s11_max_db = %.4f" [lindex [largest $high mixed::sdd11_db 2.40e9 2.50e9] 0]]
    foreach {label points} [list hg $high lg $low] {
        lappend lines [format "mu_dm_$label = %.4f" [lindex [least $points mixed::mu_dd 0.5e9 8e9] 0]]
        lappend lines [format "mu_cm_$label = %.4f" [lindex [least $points mixed::mu_cc 0.5e9 8e9] 0]]
    }
    lassign [nearest $high 2.45e9] f s4
    set sdd21 [lindex [dict get [from_single $s4] dd] 1 0]
    if {[magnitude $sdd21] > 0.0} {
        lappend lines [format "# Sdd21 at %g GHz, high gain: %.4f dB" [expr {$f / 1e9}] [db $sdd21]]
    } else {
        lappend lines [format "# Sdd21 at %g GHz, high gain: no transmission" [expr {$f / 1e9}]]
    }
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {mixed::main $::argv} message]} {
        puts stderr "mixed: $message"
        exit 1
    }
}
