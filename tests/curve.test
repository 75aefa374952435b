source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure curve.tcl]

set pi [expr {acos(-1.0)}]
set f0 2.45e9
set w [expr {2 * $pi * $f0}]

proc column {grid body} {
    set lambda [list t [list expr $body]]
    return [lmap t $grid {apply $lambda $t}]
}

# Single tone

# EMF 0.0447 V per side: 0.0894 V differential, -20.004 dBm available, and
# u = 0.0447^2 = 1.998e-3 V^2. The output is 0.12 V per side at a lead of
# 0.7 rad (40.107 degrees), 14.598 dB above the input.
set grid [uneven_grid 20e-9 6.4e-12]
proc tone_table {lead} {
    set table [dict create time $::grid]
    dict set table v(inp) [column $::grid {0.0447 * cos($::w * $t)}]
    dict set table v(inn) [column $::grid {-0.0447 * cos($::w * $t)}]
    dict set table i(vinp) [column $::grid 0.0]
    dict set table i(vinn) [column $::grid 0.0]
    dict set table v(outp) [column $::grid "0.12 * cos(\$::w * \$t + $lead)"]
    dict set table v(outn) [column $::grid "-0.12 * cos(\$::w * \$t + $lead)"]
    return $table
}

test point-1.1 {gain, drive, u and a phase lead} -body {
    set point [curve::point [tone_table 0.7]]
    list [near [dict get $point gain_db] 14.598 0.02] [near [dict get $point pin_dbm] -20.004 0.02] \
            [near_relative [dict get $point u] 1.998e-3 0.01] [near [dict get $point phase_deg] 40.107 0.3]
} -result {ok ok ok ok}

test point-1.2 {a lag reads negative} -body {
    near [dict get [curve::point [tone_table -0.7]] phase_deg] -40.107 0.3
} -result ok

test point-1.3 {a lead past 180 degrees wraps to a lag} -body {
    near [dict get [curve::point [tone_table 4.0]] phase_deg] [expr {(4.0 - 2 * $pi) * 180 / $pi}] 0.3
} -result ok

test point-1.4 {a table without the output is refused} -body {
    set table [tone_table 0.7]
    dict unset table v(outp)
    curve::point $table
} -returnCodes error -match glob -result {*v(outp)*}

# Compression point

# Gain 12 dB to 0 dBm, then falling 0.5 dB a dB: 1 dB below 12 dB at 2 dBm,
# where the output is 13 dBm.
set plain {}
foreach pin {-30 -20 -10 0 1 2 3 4} {
    set gain [expr {$pin <= 0 ? 12.0 : 12.0 - 0.5 * $pin}]
    lappend plain [list $pin [expr {$pin + $gain}] $gain]
}

test p1db-1.1 {a known compression point} -body {
    set result [curve::p1db $plain -20]
    list [near [dict get $result pin_dbm] 2.0 1e-9] [near [dict get $result pout_dbm] 13.0 1e-9]
} -result {ok ok}

test p1db-1.2 {points in any order} -body {
    dict get [curve::p1db [lreverse $plain] -20] pin_dbm
} -result 2.0

# Expansion to 14 dB at -5 dBm, then compression: the reference is the gain
# at -20 dBm (12 dB), the crossing of 11 dB on the way down lies between
# 0 dBm (12 dB) and 2 dBm (10 dB), at 1 dBm.
test p1db-1.3 {expansion first, the crossing on the way down} -body {
    set curve {{-30 -18 12} {-20 -8 12} {-5 9 14} {0 12 12} {2 12 10} {4 12 8}}
    set result [curve::p1db $curve -20]
    list [near [dict get $result pin_dbm] 1.0 1e-9] [near [dict get $result reference_db] 12 1e-9]
} -result {ok ok}

# The reference falls between points: -20 dBm lies halfway from -22 to -18
test p1db-1.4 {the reference gain read between two points} -body {
    set curve {{-22 -10 12} {-18 -5.5 12.5} {0 11.25 11.25} {2 11.25 9.25}}
    set result [curve::p1db $curve -20]
    list [near [dict get $result reference_db] 12.25 1e-9] [near [dict get $result pin_dbm] 0.0 1e-9]
} -result {ok ok}

test p1db-1.5 {a curve that never compresses 1 dB is refused} -body {
    curve::p1db {{-30 -18 12} {-20 -8 12} {0 11.5 11.5}} -20
} -returnCodes error -match glob -result {p1db: the gain never falls 1 dB*}

test p1db-1.6 {a curve that does not reach the reference drive is refused} -body {
    curve::p1db {{-10 2 12} {0 11 11} {2 12 10}} -20
} -returnCodes error -match glob -result {*does not reach -20.000 dBm}

test p1db-1.7 {garbled points are refused} -body {
    list [catch {curve::p1db {{-30 -18 12} {-20 x 12}} -20} a] $a \
            [catch {curve::p1db {{-30 -18} {-20 -8 12}} -20} b] $b \
            [catch {curve::p1db {{-30 -18 12}} -20} c] $c \
            [catch {curve::p1db {{-20 -8 12} {-20 -7 13}} -20} d] $d
} -result {1 {p1db: "x" is not a number} 1 {p1db: a point is input, output and gain, got "-30 -18"} 1 {p1db: a curve needs two points or more} 1 {p1db: two points at -20 dBm}}

# Two tones

# Tones of 0.1 V differential at 2445 and 2455 MHz, products of 0.001 V
# (-40 dBc) below and 0.0005 V (-46.02 dBc) above. Per tone 0.1^2 / 200 is
# 5e-5 W, -13.01 dBm, so OIP3 is -13.01 + 20 = 6.99 dBm.
set two_grid [uneven_grid 210e-9 6.4e-12]
proc two_tone_output {low_im3 high_im3} {
    set f1 2.445e9
    set f2 2.455e9
    return [column $::two_grid [format {0.1 * cos(2 * $::pi * %s * $t) + 0.1 * cos(2 * $::pi * %s * $t + 0.4)
            + %s * cos(2 * $::pi * (2 * %s - %s) * $t + 1.0) + %s * cos(2 * $::pi * (2 * %s - %s) * $t - 0.3)} \
            $f1 $f2 $low_im3 $f1 $f2 $high_im3 $f2 $f1]]
}

test two_tone-1.1 {IM3 is the larger product, negative in dBc, and OIP3} -body {
    set result [curve::two_tone $two_grid [two_tone_output 0.001 0.0005] 2.45e9 10e6]
    list [near [dict get $result im3_dbc] -40.0 0.05] [near [dict get $result low_dbc] -40.0 0.05] \
            [near [dict get $result high_dbc] -46.02 0.05] [near [dict get $result tone_dbm] -13.01 0.02] \
            [near [dict get $result oip3_dbm] 6.99 0.05]
} -result {ok ok ok ok ok}

test two_tone-1.2 {the larger product above the tones} -body {
    set result [curve::two_tone $two_grid [two_tone_output 0.0005 0.001] 2.45e9 10e6]
    list [near [dict get $result im3_dbc] -40.0 0.05] [near [dict get $result low_dbc] -46.02 0.05]
} -result {ok ok}

# Straight-line resampling of steps of T/64 leaves products near -92 dBc.
test two_tone-1.3 {a linear output reads below -80 dBc} -body {
    expr {[dict get [curve::two_tone $two_grid [two_tone_output 0.0 0.0] 2.45e9 10e6] im3_dbc] < -80}
} -result 1

test two_tone-1.4 {a run shorter than one beat is refused} -body {
    set short [lrange $two_grid 0 [expr {[llength $two_grid] / 2}]]
    curve::two_tone $short [lrange [two_tone_output 0.001 0.001] 0 [expr {[llength $two_grid] / 2}]] 2.45e9 10e6
} -returnCodes error -match glob -result {tone window: data from*}

test two_tone-1.5 {tones off the grid are refused} -body {
    curve::two_tone $two_grid [two_tone_output 0.001 0.001] 2.45e9 6e6
} -returnCodes error -match glob -result {two_tone: 2.45e9 Hz is not on the grid*}

# Worst

test worst-1.1 {the larger of two, either order} -body {
    list [curve::worst {-40 -46} max] [curve::worst {-46 -40} max]
} -result {-40 -40}

test worst-1.2 {the smaller of two, either order} -body {
    list [curve::worst {3.2 3.4} min] [curve::worst {3.4 3.2} min]
} -result {3.2 3.2}

test worst-1.3 {no values, a word or a wrong sense is refused} -body {
    list [catch {curve::worst {} max} a] $a [catch {curve::worst {1 nan?} max} b] $b \
            [catch {curve::worst {1 2} most} c] $c
} -result {1 {worst: no values} 1 {worst: "nan?" is not a number} 1 {worst: sense is max or min, got "most"}}

cleanupTests
