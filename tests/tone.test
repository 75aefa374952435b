source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure tone.tcl]

set pi [expr {acos(-1.0)}]
set f0 2.45e9

# Values of an expression in t over a time grid
proc sampled {grid expression} {
    set values {}
    foreach t $grid {
        lappend values [expr $expression]
    }
    return $values
}

# A 2.45 GHz test signal on an uneven 1 ps grid up to 10 periods
set grid [uneven_grid [expr {10 / $f0}] 1e-12]
set signal [sampled $grid {0.1 + 0.7 * cos(2 * $::pi * $::f0 * $t + 0.4) + 0.05 * cos(4 * $::pi * $::f0 * $t - 1.0)}]
set window [tone::window $grid $signal $f0 [expr {10 / $f0}] 8]

# Window

test tone-1.1 {the window holds whole periods and stops one step short of t_end} -body {
    set ramp [tone::window {0.0 2.0} {0.0 2.0} 0.5 2.0 1 4]
    list [llength $window] $ramp
} -result {1024 {0.0 0.5 1.0 1.5}}

test tone-1.2 {linear interpolation between uneven points} -body {
    set result {}
    foreach value [tone::window {0.0 0.1 1.0 2.0} {0.0 1.0 -8.0 2.0} 0.5 2.0 1 4] \
            expected {0.0 -3.0 -8.0 -3.0} {
        lappend result [near $value $expected 1e-12]
    }
    return $result
} -result {ok ok ok ok}

test tone-1.3 {data ending before t_end is refused} -body {
    tone::fundamental $grid $signal $f0 [expr {12 / $f0}] 8
} -returnCodes error -match glob -result {tone window: data from 0.0000 ns to 4.0816 ns does not cover the window from 1.6327 ns to 4.8980 ns}

test tone-1.4 {data starting after the window start is refused} -body {
    tone::fundamental $grid $signal $f0 [expr {6 / $f0}] 8
} -returnCodes error -match glob -result {tone window: data from 0.0000 ns to 4.0816 ns does not cover the window from -0.8163 ns to 2.4490 ns}

# Harmonics

test tone-2.1 {fundamental amplitude of 0.7 on an uneven grid} -body {
    near_relative [lindex [tone::harmonic $window 1 8] 0] 0.7 1e-4
} -result ok

test tone-2.2 {fundamental phase of +0.4 rad} -body {
    near [lindex [tone::harmonic $window 1 8] 1] 0.4 1e-3
} -result ok

test tone-2.3 {second harmonic amplitude of 0.05} -body {
    near_relative [lindex [tone::harmonic $window 2 8] 0] 0.05 1e-3
} -result ok

test tone-2.4 {second harmonic phase of -1.0 rad} -body {
    near [lindex [tone::harmonic $window 2 8] 1] -1.0 1e-2
} -result ok

test tone-2.5 {DC is the mean with zero phase} -body {
    lassign [tone::harmonic $window 0 8] mean phase
    list [near $mean 0.1 1e-5] $phase
} -result {ok 0}

test tone-2.6 {a sine reads as phase -pi/2} -body {
    set sine [sampled $grid {sin(2 * $::pi * $::f0 * $t)}]
    lassign [tone::harmonic [tone::window $grid $sine $f0 [expr {10 / $f0}] 4] 1 4] amplitude phase
    list [near_relative $amplitude 1.0 1e-4] [near $phase [expr {-$pi / 2}] 1e-3]
} -result {ok ok}

test tone-2.7 {a third harmonic absent from the signal reads near zero} -body {
    near [lindex [tone::harmonic $window 3 8] 0] 0.0 1e-4
} -result ok

test tone-2.8 {the convenience form gives the same amplitude} -body {
    near_relative [tone::fundamental $grid $signal $f0 [expr {10 / $f0}] 8] 0.7 1e-4
} -result ok

test tone-2.9 {harmonic refuses a count of periods that does not divide the window} -body {
    tone::harmonic $window 1 3
} -returnCodes error -result {tone harmonic: 1024 samples do not hold 3 whole periods}

# Settling, design review finding R7. The tone approaches its final 0.5 V as
# 1 - c exp(-t / 100 ns), with c = (1 - 10^(-1/20)) exp(0.8) = 0.2420 so it is
# 1 dB short at 80 ns. By hand, 1 - c e^-0.8 = 0.8913 and 1 - c e^-0.4 = 0.8378,
# 0.538 dB apart; averaging over the 8-period windows makes it 0.548 dB.
set tau 100e-9
set short [expr {(1 - pow(10, -1 / 20.0)) * exp(0.8)}]
set grid_80 [uneven_grid 80e-9 1e-12]
set tail_80 [sampled $grid_80 {0.5 * (1 - $::short * exp(-$t / $::tau)) * cos(2 * $::pi * $::f0 * $t)}]
set clean_80 [sampled $grid_80 {0.5 * cos(2 * $::pi * $::f0 * $t + 1.0)}]

test settle-1.1 {a 100 ns tail 1 dB short at 80 ns is refused with a 40 ns gap} -body {
    tone::settled $grid_80 $tail_80 $f0 80e-9 8 40e-9
} -returnCodes error -match glob -result {not settled: fundamental moved 0.54* dB between the windows ending at 40.000 ns and 80.000 ns}

# Adjacent windows, 10 periods (4.08 ns) apart, see only 0.045 dB of the same
# tail, which is why the benches never compare neighbours.
test settle-1.2 {the same tail over adjacent 4 ns windows moves less than 0.05 dB} -body {
    set moved [tone::settled $grid_80 $tail_80 $f0 80e-9 8 4e-9]
    list [near $moved 0.0451 0.001] [expr {$moved < 0.05}]
} -result {ok 1}

test settle-1.3 {a clean tone moves by less than 0.001 dB} -body {
    set moved [tone::settled $grid_80 $clean_80 $f0 80e-9 8 40e-9]
    expr {abs($moved) < 0.001}
} -result 1

test settle-1.4 {the limit is the one given} -body {
    tone::settled $grid_80 $tail_80 $f0 80e-9 8 4e-9 0.01
} -returnCodes error -match glob -result {not settled: fundamental moved 0.04* dB between the windows ending at 75.918 ns and 80.000 ns}

test settle-1.5 {a gap reaching before the data is refused} -body {
    tone::settled $grid_80 $clean_80 $f0 80e-9 8 79e-9
} -returnCodes error -match glob -result {tone window: data from 0.0000 ns to 80.0000 ns does not cover the window from *}

# A wake-up run of 550 ns with a 100 ns gap (exactly 245 periods). A 20 ns
# wake-up is gone by 450 ns; a 150 ns tail is still moving by
# 20 log10((1 - e^-3.667) / (1 - e^-3)) = 0.219 dB, 0.221 dB once averaged
# over the windows.
set grid_550 [uneven_grid 550e-9 1e-12]
set fast_550 [sampled $grid_550 {0.5 * (1 - exp(-$t / 20e-9)) * cos(2 * $::pi * $::f0 * $t)}]

test settle-2.1 {a 20 ns wake-up passes at 550 ns with a 100 ns gap} -body {
    set moved [tone::settled $grid_550 $fast_550 $f0 550e-9 8 100e-9]
    expr {abs($moved) < 0.001}
} -result 1

set slow_550 [sampled $grid_550 {0.5 * (1 - exp(-$t / 150e-9)) * cos(2 * $::pi * $::f0 * $t)}]
unset fast_550

test settle-2.2 {a 150 ns tail is refused at 550 ns with a 100 ns gap} -body {
    tone::settled $grid_550 $slow_550 $f0 550e-9 8 100e-9
} -returnCodes error -match glob -result {not settled: fundamental moved 0.221* dB between the windows ending at 450.000 ns and 550.000 ns}

unset slow_550 grid_550

# Largest drain-source voltage
set nodes [dict create \
        time {0.0 1.0 2.0 3.0} \
        d1 {1.0 2.0 -1.0 1.5} \
        s1 {0.5 0.1 1.1 1.2} \
        d2 {3.0 1.0 1.0 1.0} \
        d3 {1.0 1.0 1.0 -3.5} \
        s3 {0.0 0.0 0.0 0.5}]

test peak-1.1 {differences, not sums, with the sign dropped} -body {
    tone::peak_abs_difference $nodes {{d1 s1}}
} -result {2.1 {d1 s1}}

test peak-1.2 {worst pair last, worst at the last time point} -body {
    tone::peak_abs_difference $nodes {{d1 s1} {d2 0} {d3 s3}}
} -result {4.0 {d3 s3}}

test peak-1.3 {worst pair first, worst at the last time point} -body {
    tone::peak_abs_difference $nodes {{d3 s3} {d1 s1} {d2 0}}
} -result {4.0 {d3 s3}}

test peak-1.4 {worst pair first, worst at the first time point} -body {
    tone::peak_abs_difference $nodes {{d2 0} {d1 s1}}
} -result {3.0 {d2 0}}

test peak-1.5 {worst pair last, worst at the first time point} -body {
    tone::peak_abs_difference $nodes {{d1 s1} {d2 0}}
} -result {3.0 {d2 0}}

test peak-1.6 {a node that is absent is refused} -body {
    tone::peak_abs_difference $nodes {{d1 s1} {d4 0}}
} -returnCodes error -result {no column "d4" in the table; present: time, d1, s1, d2, d3, s3}

# Command line

test tone-cli-1.1 {fundamental of a 0.75 V tone over the last 3 periods} -body {
    lassign [run_script tone.tcl [case tone_two.txt] v(outp) 1e9 3] status out err
    list $status [regexp {^amplitude = (\S+)$} $out -> value] [near_relative $value 0.75 1e-3] $err
} -result {0 1 ok {}}

test tone-cli-1.2 {the other output carries no second harmonic but the same fundamental} -body {
    lassign [run_script tone.tcl [case tone_two.txt] v(outn) 1e9 4] status out err
    regexp {^amplitude = (\S+)$} $out -> value
    list $status [near_relative $value 0.75 1e-3]
} -result {0 ok}

# ngspice's own uneven steps, 5 ps at most: linear interpolation reads
# about 5e-4 low here
test tone-cli-1.3 {a 0.3 V sine from an ngspice transient} -body {
    lassign [run_script tone.tcl [case tran_sine.txt] v(a) 2.45e9 10] status out err
    regexp {^amplitude = (\S+)$} $out -> value
    list $status [near_relative $value 0.3 1e-3] $err
} -result {0 ok {}}

test tone-cli-1.4 {a 0.2 V sine of opposite sign from the same run} -body {
    lassign [run_script tone.tcl [case tran_sine.txt] v(b) 2.45e9 10] status out err
    regexp {^amplitude = (\S+)$} $out -> value
    list $status [near_relative $value 0.2 1e-3] $err
} -result {0 ok {}}

# v(a) = 0.9 + 0.3 sin, v(b) = 0.9 - 0.2 sin: |a - b| peaks at 0.5, b alone
# at 1.1 and a alone at 1.2
test peak-2.1 {peaks in an ngspice transient} -body {
    set table [table::read [case tran_sine.txt]]
    lassign [tone::peak_abs_difference $table {{v(a) v(b)}}] between pair_between
    lassign [tone::peak_abs_difference $table {{v(b) 0} {v(a) v(b)} {v(a) 0}}] largest pair_largest
    list [near $between 0.5 1e-3] $pair_between [near $largest 1.2 1e-3] $pair_largest
} -result {ok {v(a) v(b)} ok {v(a) 0}}

foreach {name file message} {
    missing nofile.txt {no such file}
    empty empty.txt {file is empty}
    header garbled_header_only.txt {header on line 1 but no data rows}
    ragged garbled_ragged.txt {line 5: 2 fields where the header has 3}
    number garbled_not_number.txt {line 5: "8.4613S484e-01" is not a number}
    backwards garbled_backwards.txt {line 5: time 6.08484630e-12 does not increase}
} {
    test tone-cli-2.$name "$name input exits 1 with a message on stderr" -body {
        lassign [run_script tone.tcl [case $file] v(outp) 1e9 2] status out err
        list $status $out [string match "tone: table *$file*$message*" $err]
    } -result {1 {} 1}
}

test tone-cli-3.1 {a column that is absent exits 1} -body {
    run_script tone.tcl [case tone_two.txt] v(outx) 1e9 2
} -result {1 {} {tone: no column "v(outx)" in the table; present: time, v(outp), v(outn)}}

test tone-cli-3.2 {more periods than the run holds exits 1} -body {
    lassign [run_script tone.tcl [case tone_two.txt] v(outp) 1e9 5] status out err
    list $status $out [string match {tone: tone window: data from * does not cover*} $err]
} -result {1 {} 1}

test tone-cli-3.3 {a count of periods that is not a number exits 1} -body {
    run_script tone.tcl [case tone_two.txt] v(outp) 1e9 two
} -result {1 {} {tone: PERIODS must be a positive integer, got "two"}}

test tone-cli-3.4 {missing arguments exit 1} -body {
    run_script tone.tcl [case tone_two.txt]
} -result {1 {} {tone: usage: tclsh tone.tcl FILE COLUMN F0 PERIODS}}

cleanupTests
