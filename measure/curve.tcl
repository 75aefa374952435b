# Compression curves, AM-PM and two-tone products

source [file join [file dirname [info script]] figures.tcl]

namespace eval curve {}

# One drive of a single-tone run
# u is the incident wave's squared amplitude at the input, in V^2: half the
# differential EMF, squared. The phase is the output's lead on the EMF.
proc curve::point {table} {
    set result [figures::powers $table]
    set lead [wrap [expr {[dict get $result output_phase] - [dict get $result source_phase]}]]
    dict set result u [expr {([dict get $result source_amplitude] / 2.0) ** 2}]
    dict set result phase_deg [expr {$lead * 180.0 / acos(-1.0)}]
    return $result
}

# angle into (-pi, pi]
proc curve::wrap {angle} {
    set pi [expr {acos(-1.0)}]
    set angle [expr {fmod($angle, 2.0 * $pi)}]
    if {$angle > $pi} {
        set angle [expr {$angle - 2.0 * $pi}]
    } elseif {$angle <= -$pi} {
        set angle [expr {$angle + 2.0 * $pi}]
    }
    return $angle
}

# Compression point
# points: {pin_dbm pout_dbm gain_db} in any order, drives all different.
# The reference is the gain at the reference drive, read off the curve
# between its neighbours. P1dB is the first drive above the reference drive
# where the gain has fallen 1 dB below it, between the two points that
# straddle it, and is returned as input and output power.
proc curve::p1db {points reference_dbm} {
    if {[llength $points] < 2} {
        error "p1db: a curve needs two points or more"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "p1db: a point is input, output and gain, got \"$point\""
        }
        foreach x $point {
            if {![string is double -strict $x]} {
                error "p1db: \"$x\" is not a number"
            }
        }
    }
    set points [lsort -real -index 0 $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $a 0] == [lindex $b 0]} {
            error "p1db: two points at [lindex $a 0] dBm"
        }
    }

    set reference [between $points $reference_dbm 2]
    set target [expr {$reference - 1.0}]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a pin_a pout_a gain_a
        lassign $b pin_b pout_b gain_b
        if {$pin_b <= $reference_dbm || $gain_a < $target || $gain_b >= $target} {
            continue
        }
        set share [expr {double($gain_a - $target) / ($gain_a - $gain_b)}]
        set pin [expr {$pin_a + $share * ($pin_b - $pin_a)}]
        return [dict create pin_dbm $pin pout_dbm [expr {$pin + $target}] reference_db $reference]
    }
    error [format "p1db: the gain never falls 1 dB below %.3f dB up to %.3f dBm" $reference [lindex $points end 0]]
}

# Curve points {pin_dbm pout_dbm gain_db} from curve::point results
proc curve::from_points {points} {
    lmap point $points {
        list [dict get $point pin_dbm] [dict get $point pout_dbm] [dict get $point gain_db]
    }
}

# A column of a sorted curve at a drive, straight-line between points
proc curve::between {points dbm column} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set x0 [lindex $a 0]
        set x1 [lindex $b 0]
        if {$dbm >= $x0 && $dbm <= $x1} {
            set y0 [lindex $a $column]
            set y1 [lindex $b $column]
            return [expr {$y0 + double($dbm - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    error [format "the curve from %.3f to %.3f dBm does not reach %.3f dBm" \
            [lindex $points 0 0] [lindex $points end 0] $dbm]
}

# Two tones
# The tones sit at f0 - spacing/2 and f0 + spacing/2, so every third-order
# product falls on a grid of spacing/2 and one period of spacing/2 holds a
# whole number of cycles of each. IM3 is the larger of the two products
# against the tone beside it, in dBc (negative while the products are the
# smaller); the output per tone is the mean of the two tones' powers into
# 100 ohm differential.
proc curve::two_tone {time output f0 spacing} {
    set grid [expr {$spacing / 2.0}]
    set centre [expr {$f0 / $grid}]
    if {abs($centre - round($centre)) > 1e-6} {
        error "two_tone: $f0 Hz is not on the grid of $grid Hz"
    }
    set centre [expr {round($centre)}]
    # 16 points a carrier period
    set points [expr {16 * ($centre + 3)}]
    set samples [tone::window $time $output $grid [lindex $time end] 1 $points]
    foreach {name offset} {low_im3 -3 low -1 high 1 high_im3 3} {
        set amplitude($name) [lindex [tone::harmonic $samples [expr {$centre + $offset}] 1] 0]
    }
    if {!($amplitude(low) > 0 && $amplitude(high) > 0)} {
        error "two_tone: no tone in the output"
    }
    if {!($amplitude(low_im3) > 0 && $amplitude(high_im3) > 0)} {
        error "two_tone: no third-order product at all"
    }
    set low_dbc [expr {20.0 * log10($amplitude(low_im3) / $amplitude(low))}]
    set high_dbc [expr {20.0 * log10($amplitude(high_im3) / $amplitude(high))}]
    set tone_w [expr {($amplitude(low) ** 2 + $amplitude(high) ** 2) / 2.0 / 200.0}]
    set tone_dbm [figures::dbm $tone_w]
    set im3 [worst [list $low_dbc $high_dbc] max]
    return [dict create tone_dbm $tone_dbm im3_dbc $im3 low_dbc $low_dbc high_dbc $high_dbc \
            oip3_dbm [expr {$tone_dbm - $im3 / 2.0}]]
}

# The worst of a list: max or min
proc curve::worst {values sense} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst: \"$value\" is not a number"
        }
    }
    switch -- $sense {
        max { return [tcl::mathfunc::max {*}$values] }
        min { return [tcl::mathfunc::min {*}$values] }
        default { error "worst: sense is max or min, got \"$sense\"" }
    }
}

# The compression bench's post: a point with its supply current and PAE
proc curve::main {arguments} {
    set usage "usage: tclsh curve.tcl point MODE FILE"
    set command [lindex $arguments 0]
    switch -- $command {
        point {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments - mode path
            set table [table::read $path]
            set result [point $table]
            set result [dict merge $result [figures::efficiency $table $result]]
            set lines {}
            foreach key {pin_dbm pout_dbm gain_db phase_deg u supply_ma pae_pct} {
                lappend lines [figures::line ${mode}_$key [dict get $result $key]]
            }
            return $lines
        }
        default {
            error $usage
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {puts [join [curve::main $::argv] \n]} message]} {
        puts stderr "curve: $message"
        exit 1
    }
}
