source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure figures.tcl]

set pi [expr {acos(-1.0)}]
set f0 2.45e9
set w [expr {2 * $pi * $f0}]

# Synthetic runs

# EMF per side in antiphase with no source current, output per side in antiphase
proc ports {emf out} {
    return [list \
            v(inp) "$emf * cos(\$::w * \$t)" \
            v(inn) "-$emf * cos(\$::w * \$t)" \
            i(vinp) 0.0 \
            i(vinn) 0.0 \
            v(outp) "$out * cos(\$::w * \$t + 0.7)" \
            v(outn) "-$out * cos(\$::w * \$t + 0.7)"]
}

proc emf_at {dbm} {
    return [expr {sqrt(0.2 * pow(10, $dbm / 10.0))}]
}

proc output_for {emf gain_db} {
    return [expr {$emf * pow(10, $gain_db / 20.0) / 2}]
}

proc read_raw {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# The value of "name = value" among the lines a bench returns
proc figure {lines name} {
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key eq $name} {
            return $value
        }
    }
    return "no $name in: $lines"
}

# 20 ns is 49 whole periods
set grid [uneven_grid 20e-9 6.4e-12]
set grid_40 [uneven_grid 40e-9 6.4e-12]

# A wake-up run recorded from 400 to 550 ns
set grid_func {}
foreach t [uneven_grid 150e-9 6.4e-12] {
    lappend grid_func [expr {$t + 400e-9}]
}

# Powers

# EMF 0.0447 V per side in antiphase is 0.0894 V differential:
# 0.0894^2 / 800 = 9.990e-6 W, -20.004 dBm. Output 0.12 V per side is 0.24 V
# differential: 0.24^2 / 200 = 2.880e-4 W, -5.406 dBm. Gain 14.598 dB.
set steady [run_table $grid_func [ports 0.0447 0.12]]

test powers-1.1 {a known tone pair gives 14.598 dB} -body {
    set result [figures::powers $steady 100e-9]
    list [near [dict get $result gain_db] 14.598 0.02] \
            [near [dict get $result pin_dbm] -20.004 0.02] \
            [near [dict get $result pout_dbm] -5.406 0.02]
} -result {ok ok ok}

test powers-1.2 {swapping outp and outn leaves the gain alone} -body {
    set swapped $steady
    dict set swapped v(outp) [dict get $steady v(outn)]
    dict set swapped v(outn) [dict get $steady v(outp)]
    near [dict get [figures::powers $swapped 100e-9] gain_db] 14.598 0.02
} -result ok

test powers-1.3 {a common-mode output carries no power} -body {
    set common $steady
    dict set common v(outn) [dict get $steady v(outp)]
    figures::powers $common 100e-9
} -returnCodes error -match glob -result {not settled: no fundamental in the windows*}

# A port source into a matched input: the node sits at half the EMF and the
# branch current, counted into the source, is -EMF / 100. The EMF is then
# 0.0447 / 2 + 50 * 0.0447 / 100 = 0.0447. A wrong current sign would read no
# input at all, and leaving the current out would read 6.02 dB high.
test powers-1.4 {the EMF is rebuilt from node voltage and source current} -body {
    set matched [run_table $grid [concat [ports 0.0447 0.12] {
        v(inp) {0.02235 * cos($::w * $t)}
        v(inn) {-0.02235 * cos($::w * $t)}
        i(vinp) {-0.000447 * cos($::w * $t)}
        i(vinn) {0.000447 * cos($::w * $t)}
    }]]
    near [dict get [figures::powers $matched 10e-9] gain_db] 14.598 0.02
} -result ok

test powers-1.5 {no input is refused} -body {
    set silent [run_table $grid [concat [ports 0.0447 0.12] {v(inp) 0.0 v(inn) 0.0}]]
    figures::powers $silent 10e-9
} -returnCodes error -result {no power to express in dBm (0.0 W)}

test func-1.1 {figures func on a steady run} -body {
    lassign [run_script figures.tcl func [write_run func_steady.txt $steady]] status out err
    list $status [near [figure [split $out \n] hg_gain_db] 14.598 0.02] $err
} -result {0 ok {}}

# Design review, finding R7. The output approaches 0.12 V as
# 1 - c exp(-t / 100 ns) with c = (1 - 10^(-1/20)) e^5.5 = 26.61, 1 dB short
# at 550 ns. At 450 ns it is 0.7044, 2.04 dB lower. Each window averages the
# tail over its 4.08 ns, which scales c e^(-t/tau) by 1.0206: 0.8890 against
# 0.6983, 2.097 dB.
set short [expr {(1 - pow(10, -1 / 20.0)) * exp(5.5)}]
set tail [run_table $grid_func [concat [ports 0.0447 0.12] {
    v(outp) {0.12 * (1 - $::short * exp(-$t / 100e-9)) * cos($::w * $t + 0.7)}
    v(outn) {-0.12 * (1 - $::short * exp(-$t / 100e-9)) * cos($::w * $t + 0.7)}
}]]

test func-1.2 {a 100 ns tail 1 dB short at 550 ns is refused} -body {
    run_script figures.tcl func [write_run func_tail.txt $tail]
} -match glob -result {1 {} {figures: not settled: fundamental moved 2.097* dB between the windows ending at 450.000 ns and 550.000 ns}}

# A smaller tail, c = 0.5, passes: 0.0021 and 0.0057 short of 0.12 after
# the window's 1.0206, 0.031 dB apart, and the gain 0.018 dB low
set short 0.5
set small_tail [run_table $grid_func [concat [ports 0.0447 0.12] {
    v(outp) {0.12 * (1 - $::short * exp(-$t / 100e-9)) * cos($::w * $t + 0.7)}
    v(outn) {-0.12 * (1 - $::short * exp(-$t / 100e-9)) * cos($::w * $t + 0.7)}
}]]

test func-1.3 {a tail that passes is printed with its movement} -body {
    lassign [figures::func [write_run func_small_tail.txt $small_tail]] gain moved
    list [near [lindex $gain 2] 14.580 0.005] [regexp {^# output moved \+0\.03[12]\d* dB over the last 100 ns$} $moved]
} -result {ok 1}

unset steady tail small_tail

# Gain step

set high [run_table $grid [ports 0.0447 [output_for 0.0447 11.7]]]
set low [run_table $grid [ports 0.0447 [output_for 0.0447 8.3]]]
set high_path [write_run gain_hg.txt $high]
set low_path [write_run gain_lg.txt $low]

test gain-1.1 {11.7 and 8.3 dB give a step of 3.4 dB} -body {
    set lines [figures::gain $high_path $low_path]
    regexp {^# low gain (\S+) dB$} [lindex $lines 2] -> low_db
    list [near [figure $lines hg_db] 11.7 0.02] [near [figure $lines step_db] 3.4 0.02] \
            [near $low_db 8.3 0.02]
} -result {ok ok ok}

test gain-1.2 {swapped files give a negative step} -body {
    set lines [figures::gain $low_path $high_path]
    list [near [figure $lines hg_db] 8.3 0.02] [near [figure $lines step_db] -3.4 0.02]
} -result {ok ok}

# Linearity

# The drive sits at 4 - 11.7 = -7.7 dBm, 0.16982 mW, an EMF of
# sqrt(0.2 * 10^-0.77) = 0.18430 V per side. At 10.7 dB the output is 3.0 dBm,
# 1.99526 mW. The supply gives 1.8 V at 12 mA, 21.6 mW, so the PAE is
# 100 * (1.99526 - 0.16982) / 21.6 = 8.451 %. The supply current is negative as
# ngspice reports a source that delivers, with a ripple at 2 f0 and a decay
# at the start that the whole-period mean must shed.
set drive_emf [emf_at -7.7]
set drive_output [output_for $drive_emf 10.7]
set nodes {
    v(supply) 1.8
    i(vsupply) {-0.012 - 0.004 * cos(2 * $::w * $t) - 0.002 * exp(-$t / 2e-9)}
    v(d1) {1.0 + 0.9 * cos($::w * $t)}
    v(s1) {0.1 * cos($::w * $t)}
    v(d2) {1.2 + 1.3 * cos($::w * $t + 0.5)}
    v(s2) {0.2 - 0.3 * cos($::w * $t + 0.5)}
    v(d3) {0.9 + 0.5 * cos($::w * $t)}
}

# Drain currents for the conduction angle, read from the same run
proc tcl::mathfunc::share_pulse {t} {
    set turns [expr {$::f0 * $t}]
    set degrees [expr {abs(360.0 * ($turns - round($turns)))}]
    if {$degrees <= 30} {
        return 1.0
    } elseif {$degrees <= 50} {
        return [expr {1.0 - 0.98 * ($degrees - 30) / 20}]
    } elseif {$degrees <= 80} {
        return [expr {0.02 - 0.015 * ($degrees - 50) / 30}]
    }
    return 0.005
}

set currents {
    id_half {0.01 * max(0.0, cos($::w * $t) + 0.5)}
    id_class_a {0.005 + 0.004 * cos($::w * $t)}
    id_share {0.01 * share_pulse($t)}
}

# The drive run goes on 4 ns past a kick at ct at 16 ns, whose ring at
# 3.1 GHz decays 15 dB/ns
set ring [format {0.02 * exp(-%.8g * $s) * sin(2 * acos(-1.0) * 3.1e9 * $s)} [expr {15e9 * log(10.0) / 20.0}]]
set kick [kick_columns 16e-9 2e-3 $ring]
set drive_path [write_run lin_drive.txt [run_table $grid \
        [concat [ports $drive_emf [output_for $drive_emf 10.7]] $nodes $currents $kick]]]

# Device peaks: d2 - s2 = 1.0 + 1.6 cos reaches 2.6 V, d1 - s1 1.8 V, d3 1.4 V
test lin-1.1 {output, PAE and stress with the worst device first} -body {
    set lines [figures::lin $high_path $drive_path [case devices_worst_first.txt]]
    regexp {^# drive (\S+) dBm, worst device (.*)$} [lindex $lines 3] -> pin_dbm worst
    list [near [figure $lines pout_dbm] 3.0 0.02] [near [figure $lines pae_pct] 8.451 0.03] \
            [near [figure $lines vds_max_v] 2.6 0.005] [near $pin_dbm -7.7 0.02] $worst
} -result {ok ok ok ok {v(d2) to v(s2)}}

test lin-1.2 {the same stress with the worst device last} -body {
    set lines [figures::lin $high_path $drive_path [case devices_worst_last.txt]]
    regexp {worst device (.*)$} [lindex $lines 3] -> worst
    list [near [figure $lines vds_max_v] 2.6 0.005] $worst
} -result {ok {v(d2) to v(s2)}}

foreach {name offset} {high 1.0 low -1.0} {
    set emf [emf_at [expr {-7.7 + $offset}]]
    set path [write_run lin_$name.txt [run_table $grid [concat [ports $emf [output_for $emf 10.7]] $kick]]]
    test lin-2.$name "a drive 1 dB $name of 4 dBm less the gain is refused" -body {
        figures::lin $high_path $path [case devices_worst_first.txt]
    } -returnCodes error -match glob -result [format {drive run at %.1f* dBm, not at 4 dBm less the gain (-7.700 dBm)} [expr {-7.7 + $offset}]]
}

test lin-3.1 {the decay of the ringing after the kick} -body {
    set lines [figures::lin $high_path $drive_path [case devices_worst_first.txt]]
    list [near [figure $lines kick_decay_db_ns] 15.0 0.5] [string match {# kick 2.0 mA at 15.99* ns, ringing at 3.1* GHz*} [lindex $lines end]]
} -result {ok 1}

# After the kick the output doubles and d2 - s2 peaks at 3.2 V; neither counts
test lin-3.2 {the drive figures stop where the kick starts} -body {
    set after [run_table $grid [concat [ports $drive_emf [output_for $drive_emf 10.7]] $nodes $kick {
        v(outp) {($t > 16e-9 ? 2.0 : 1.0) * $::drive_output * cos($::w * $t + 0.7)}
        v(outn) {-($t > 16e-9 ? 2.0 : 1.0) * $::drive_output * cos($::w * $t + 0.7)}
        v(d2) {($t > 16e-9 ? 1.8 : 1.2) + 1.3 * cos($::w * $t + 0.5)}
    }]]
    set lines [figures::lin $high_path [write_run lin_after.txt $after] [case devices_worst_first.txt]]
    list [near [figure $lines pout_dbm] 3.0 0.02] [near [figure $lines pae_pct] 8.451 0.03] \
            [near [figure $lines vds_max_v] 2.6 0.005]
} -result {ok ok ok}

test lin-3.3 {a kick that leaves ct alone is refused} -body {
    set path [write_run lin_silent.txt [run_table $grid \
            [concat [ports $drive_emf [output_for $drive_emf 10.7]] $nodes [kick_columns 16e-9 2e-3 0.0]]]]
    figures::lin $high_path $path [case devices_worst_first.txt]
} -returnCodes error -match glob -result {no response to the kick at v(xdut.ct): *}

test lin-3.4 {a drive run with no kick is refused} -body {
    set path [write_run lin_unkicked.txt [run_table $grid [concat [ports $drive_emf [output_for $drive_emf 10.7]] $nodes]]]
    figures::lin $high_path $path [case devices_worst_first.txt]
} -returnCodes error -match glob -result {no column "i(vkick)" in the table; present: *}

# Device lists

test pairs-1.1 {drain and source of every device, comments left out} -body {
    figures::read_pairs [case devices_worst_last.txt]
} -result {{v(d3) 0} {v(d1) v(s1)} {v(d2) v(s2)}}

test pairs-1.2 {a missing list} -body {
    figures::read_pairs [case nofile.txt]
} -returnCodes error -match glob -result {device list */nofile.txt: cannot open}

test pairs-1.3 {a line with two fields} -setup {
    set path [makeFile "* two devices\nm1 v(d1) v(s1)\nm2 v(d2)" two_fields.txt]
} -body {
    figures::read_pairs $path
} -cleanup {
    removeFile two_fields.txt
} -returnCodes error -match glob -result {device list */two_fields.txt line 3: expected a name, a drain and a source}

test pairs-1.4 {a list of comments alone} -setup {
    set path [makeFile "* no devices yet\n\n*m1 v(d1) v(s1)" no_devices.txt]
} -body {
    figures::read_pairs $path
} -cleanup {
    removeFile no_devices.txt
} -returnCodes error -match glob -result {device list */no_devices.txt: no devices}

test pairs-1.5 {an empty list} -body {
    figures::read_pairs [case empty.txt]
} -returnCodes error -match glob -result {device list */empty.txt: no devices}

# Second harmonic

# 0.006 V of differential second harmonic on 0.6 V is -40 dBc, and the output
# is 0.6^2 / 200 = 1.8 mW, 2.553 dBm. The 0.03 V of common-mode second
# harmonic cancels between the outputs.
set harmonic_path [write_run h2_final.txt [run_table $grid [concat [ports 0.0447 0.3] {
    v(outp) {0.3 * cos($::w * $t + 0.7) + 0.003 * cos(2 * $::w * $t - 0.4) + 0.03 * cos(2 * $::w * $t)}
    v(outn) {-0.3 * cos($::w * $t + 0.7) - 0.003 * cos(2 * $::w * $t - 0.4) + 0.03 * cos(2 * $::w * $t)}
}]]]

test h2-1.1 {a -40 dBc differential second harmonic} -body {
    set lines [figures::h2 $harmonic_path]
    regexp {^# output (\S+) dBm$} [lindex $lines 1] -> pout_dbm
    list [near [figure $lines hd2_dbc] -40.0 0.05] [near $pout_dbm 2.553 0.02]
} -result {ok ok}

# What is left is the resampling's own distortion, near -89 dBc
test h2-1.2 {a common-mode second harmonic alone does not count} -body {
    set path [write_run h2_common.txt [run_table $grid [concat [ports 0.0447 0.3] {
        v(outp) {0.3 * cos($::w * $t + 0.7) + 0.03 * cos(2 * $::w * $t)}
        v(outn) {-0.3 * cos($::w * $t + 0.7) + 0.03 * cos(2 * $::w * $t)}
    }]]]
    set hd2 [figure [figures::h2 $path] hd2_dbc]
    expr {$hd2 < -80}
} -result 1

# Conduction angle

# cos(wt) + 0.5 is positive for 240 degrees a period; the 1 % threshold
# trims that to 238 and resampling moves it by up to a step either way
test angle-1.1 {a current clipped at 120 degrees conducts for 240} -body {
    set lines [figures::angle $drive_path id_half]
    list [near [figure $lines angle_deg] 240.0 [expr {360.0 / 128}]] \
            [near [figure $lines peak_ma] 15.0 0.05]
} -result {ok ok}

test angle-1.2 {class A with a DC offset conducts all the time} -body {
    figure [figures::angle $drive_path id_class_a] angle_deg
} -result 360

# The pulse falls from its 10 mA top to 2 % by 50 degrees, then slowly to a
# 0.5 % floor at 80 degrees; it crosses 1 % at 70 degrees. The segments are
# straight and the nearest corner is 10 degrees off, more than a data step, so
# resampling is exact around the crossing. Counting any current would read 360.
test angle-1.3 {a current under 1 % of its peak outside 140 degrees} -body {
    set lines [figures::angle $drive_path id_share]
    list [near [figure $lines angle_deg] 140.0 [expr {360.0 / 128}]] \
            [near [figure $lines peak_ma] 10.0 1e-6]
} -result {ok ok}

test angle-1.4 {a column that is absent is refused} -body {
    figures::angle $drive_path id_m1p
} -returnCodes error -match glob -result {no column "id_m1p" in the table; present: time, *}

test angle-1.5 {no current at all is refused} -body {
    set path [write_run angle_off.txt [run_table $grid [concat [ports 0.0447 0.12] {id_m1p 0.0}]]]
    figures::angle $path id_m1p
} -returnCodes error -result {no drain current in column id_m1p}

# cos(wt) + 0.5 is above 1 % of its 1.5 peak for 2 acos(-0.485) = 238.03
# degrees. On a data grid of 0.5 ps the straight segment across the clip
# adds under 0.1 degree, and the 1024-point window reads within half a degree.
set grid_fine [uneven_grid 10e-9 0.5e-12]
set fine_path [write_run angle_fine.txt [run_table $grid_fine \
        [concat [ports $drive_emf [output_for $drive_emf 10.7]] $currents]]]

test angle-1.6 {the clipped current to half a degree} -body {
    near [figure [figures::angle $fine_path id_half] angle_deg] 238.03 0.5
} -result ok

# The angle's other definitions

# At a = 2 pi / 3 the ratio is (2.09440 + 0.43301) / (0.86603 + 1.04720) =
# 2.52741 / 1.91322 = 1.32102; class B (a = pi / 2) gives (pi / 2) / 1.
test clipped-1.1 {the clipped sinusoid's ratio at a 120 degree half angle and at class B} -body {
    list [near [figures::clipped_ratio [expr {2 * $pi / 3}]] 1.32102 1e-5] \
            [near [figures::clipped_ratio [expr {$pi / 2}]] [expr {$pi / 2}] 1e-12]
} -result {ok ok}

test clipped-1.2 {the solver gives back 240 and 180 degrees} -body {
    list [near [figures::clipped_angle [figures::clipped_ratio [expr {2 * $pi / 3}]]] 240.0 1e-9] \
            [near [figures::clipped_angle [expr {$pi / 2}]] 180.0 1e-9] \
            [near [figures::clipped_angle 1.32102] 240.0 0.01]
} -result {ok ok ok}

# 8.16 mA of fundamental on 5.89 mA of DC, as read at tt in high gain
test clipped-1.3 {a wider pulse has the smaller ratio} -body {
    set angle [figures::clipped_angle [expr {8.16 / 5.89}]]
    list [near $angle 224.45 0.05] [expr {[figures::clipped_angle 1.5] < $angle}]
} -result {ok 1}

test clipped-1.4 {a current that never cuts off, a pulse too narrow and a word} -body {
    list [figures::clipped_angle 0.8] [figures::clipped_angle 1.0] \
            [catch {figures::clipped_angle 2.0} message] $message \
            [catch {figures::clipped_angle two} message] $message
} -result {360.0 360.0 1 {clipped sinusoid: no pulse wider than 5.7 degrees has I1/I0 = 2.0000} 1 {clipped sinusoid: "two" is not a ratio}}

# cos(wt) + 0.5 clipped at zero peaks at 1.5 and is above 5 % of it, 0.075,
# where cos(wt) > -0.425: 2 acos(-0.425) = 230.30 degrees. Its 1 % share is
# 238.03 degrees as above. Clipped at 120 degrees, its I1 / I0 is that of the
# ideal clipped sinusoid, so the solver reads 240.
test definitions-1.1 {the three angles of the clipped current} -body {
    set angles [figures::definitions [table::read $fine_path] id_half]
    list [near [dict get $angles angle_deg] 238.03 0.5] [near [dict get $angles angle_5pct_deg] 230.30 0.5] \
            [near [dict get $angles clipped_deg] 240.0 0.5] [near [dict get $angles peak_a] 0.015 1e-5] \
            [near_relative [expr {[dict get $angles i1_a] / [dict get $angles i0_a]}] 1.32102 1e-3]
} -result {ok ok ok ok ok}

# The pulse is 1 % of its peak at 70 degrees and 2 % at 50; 5 % lies on its
# steep flank at 30 + 20 * 0.95 / 0.98 = 49.39 degrees, 98.78 in all. That is
# within a coarse data step of the corner at 50 degrees, so the fine grid is
# used.
test definitions-1.2 {the 5 % share of the pulse with a slow floor} -body {
    set angles [figures::definitions [table::read $fine_path] id_share]
    list [near [dict get $angles angle_deg] 140.0 0.5] [near [dict get $angles angle_5pct_deg] 98.78 0.5]
} -result {ok ok}

test definitions-1.3 {a current with no DC to speak of is refused} -body {
    set path [write_run angle_ac.txt [run_table $grid [concat [ports 0.0447 0.12] {id_m1p {0.01 * cos($::w * $t)}}]]]
    figures::definitions [table::read $path] id_m1p
} -returnCodes error -match glob -result {clipped sinusoid: no pulse wider than 5.7 degrees has I1/I0 = *}

# P1dB search

# Runs as {input output gain compression}; only input and compression steer
proc runs {args} {
    set result {}
    foreach {pin compression} $args {
        lappend result [list $pin 0.0 0.0 $compression]
    }
    return $result
}

test search-1.1 {between two runs the drive is interpolated to 1 dB} -body {
    near [figures::next_drive [runs -6.0 0.2 -2.0 1.8]] -4.0 1e-9
} -result ok

test search-1.2 {the same runs in the other order} -body {
    near [figures::next_drive [runs -2.0 1.8 -6.0 0.2]] -4.0 1e-9
} -result ok

# Of the runs below 1 dB the highest drive counts, of those above the lowest
test search-1.3 {the closest runs on each side are taken} -body {
    list [near [figures::next_drive [runs -10.0 -0.4 -6.0 0.2 -2.0 1.8 2.0 4.0]] -4.0 1e-9] \
            [near [figures::next_drive [runs 2.0 4.0 -2.0 1.8 -6.0 0.2 -10.0 -0.4]] -4.0 1e-9]
} -result {ok ok}

test search-1.4 {expansion and no compression yet step up by 2 dB} -body {
    list [near [figures::next_drive [runs -8.0 -0.5]] -6.0 1e-9] \
            [near [figures::next_drive [runs -8.0 -0.5 -5.0 0.3]] -3.0 1e-9] \
            [near [figures::next_drive [runs -5.0 0.3 -8.0 -0.5]] -3.0 1e-9]
} -result {ok ok ok}

test search-1.5 {only compressed runs step down by 3 dB from the lowest} -body {
    list [near [figures::next_drive [runs 4.0 3.0 1.0 1.5]] -2.0 1e-9] \
            [near [figures::next_drive [runs 1.0 1.5 4.0 3.0]] -2.0 1e-9]
} -result {ok ok}

test search-1.6 {a step is kept a tenth of the bracket inside it} -body {
    near [figures::next_drive [runs -6.0 0.99 -2.0 9.0]] -5.6 1e-9
} -result ok

# A search from the 11.7 dB run at -20 dBm: a run at 10.7 dB is 1 dB down,
# one at 11.2 dB is not
foreach {name gain_db} {met 10.7 short 11.2} {
    set emf [emf_at -3.0]
    set search_path($name) [write_run search_$name.txt [run_table $grid_fine \
            [concat [ports $emf [output_for $emf $gain_db]] $currents]]]
}

test search-2.1 {1 dB of compression ends the search at that drive} -body {
    set history [makeFile "" history_met.txt]
    file delete $history
    set raw [makeFile "" search.raw]
    set lines [figures::search $high_path $search_path(met) $history $raw]
    set raw_lines [read_raw $raw]
    list [llength [figures::read_history $history]] \
            [near [lindex [figures::read_history $history] 0 3] 1.0 0.02] \
            [lindex $raw_lines 4] [lrange $raw_lines 7 8] [lindex $raw_lines end] \
            [regexp {done 1$} [lindex $lines 0]]
} -cleanup {
    removeFile history_met.txt
    removeFile search.raw
} -result [list 1 ok "No. Variables: 2" [list "\t0\temf\tvoltage" "\t1\tdone\tvoltage"] "\t1" 1]

test search-2.2 {half a dB of compression steps the drive up} -body {
    set history [makeFile "" history_short.txt]
    file delete $history
    set raw [makeFile "" search.raw]
    set lines [figures::search $high_path $search_path(short) $history $raw]
    regexp {next drive (\S+) dBm} [lindex $lines 0] -> next
    list [near $next -1.0 0.02] [lindex [read_raw $raw] end]
} -cleanup {
    removeFile history_short.txt
    removeFile search.raw
} -result [list ok "\t0"]

test p1db-1.1 {the angle and P1dB of a search that met 1 dB} -body {
    set history [makeFile "" history_p1db.txt]
    file delete $history
    set raw [makeFile "" search.raw]
    figures::search $high_path $search_path(met) $history $raw
    set lines [figures::p1db hg $high_path $search_path(met) $history id_half]
    list [near [figure $lines hg_angle_deg] 238.03 0.5] [near [figure $lines hg_pin_p1db_dbm] -3.0 0.02] \
            [near [figure $lines hg_pout_p1db_dbm] 7.7 0.03] [near [figure $lines hg_gain_db] 11.7 0.02] \
            [figure $lines hg_runs]
} -cleanup {
    removeFile history_p1db.txt
    removeFile search.raw
} -result {ok ok ok ok 1}

test p1db-1.2 {a search that ran out of runs short of 1 dB is refused} -body {
    set history [makeFile "" history_p1db.txt]
    file delete $history
    set raw [makeFile "" search.raw]
    figures::search $high_path $search_path(short) $history $raw
    figures::p1db lg $high_path $search_path(short) $history id_half
} -cleanup {
    removeFile history_p1db.txt
    removeFile search.raw
} -returnCodes error -result {lg search ended 0.500 dB compressed after 1 runs, not at 1 dB}

test p1db-1.3 {a last run that is not the last line of the history is refused} -body {
    set history [makeFile "-7.0 3.7 10.7 1.0" history_other.txt]
    figures::p1db hg $high_path $search_path(met) $history id_half
} -cleanup {
    removeFile history_other.txt
} -returnCodes error -match glob -result {hg search: the last run is not the last line of *history_other.txt}

test p1db-1.4 {an empty or garbled history is refused} -body {
    set empty [makeFile "" history_empty.txt]
    set garbled [makeFile "-3.0 7.7 10.7 1.0\n-2.0 8.x 10.6 1.1" history_garbled.txt]
    list [catch {figures::p1db hg $high_path $search_path(met) $empty id_half} message] $message \
            [catch {figures::p1db hg $high_path $search_path(met) $garbled id_half} message] \
            [string match {*line 2: "8.x" is not a number} $message]
} -cleanup {
    removeFile history_empty.txt
    removeFile history_garbled.txt
} -match glob -result {1 {history *history_empty.txt holds no run} 1 1}

test p1db-1.5 {the search's post gives the three angles} -body {
    set history [makeFile "" history_p1db.txt]
    file delete $history
    set raw [makeFile "" search.raw]
    figures::search $high_path $search_path(met) $history $raw
    set lines [figures::p1db hg $high_path $search_path(met) $history id_half]
    list [near [figure $lines hg_angle_5pct_deg] 230.30 0.5] [near [figure $lines hg_clipped_deg] 240.0 0.5] \
            [near [figure $lines hg_i1_ma] [expr {10.0 * (2 * $pi / 3 + sqrt(3) / 4) / $pi}] 0.02] \
            [near [figure $lines hg_peak_ma] 15.0 0.05]
} -cleanup {
    removeFile history_p1db.txt
    removeFile search.raw
} -result {ok ok ok ok}

# Absolute maximum input

# Runs as {drive output vds device drain source}; drive and vds steer
proc stress_runs {args} {
    set result {}
    foreach {pin vds} $args {
        lappend result [list $pin 0.0 $vds m2p [expr {$vds + 0.5}] 0.5]
    }
    return $result
}

test stress-1.1 {the first drive is the start} -body {
    figures::next_stress_drive -7.7 {}
} -result {next -7.7}

proc rounded {result} {
    lassign $result state pin
    return [list $state [format %.4f $pin]]
}

test stress-1.2 {under the limit the drive steps up 3 dB, and no further than the ceiling} -body {
    list [rounded [figures::next_stress_drive -7.7 [stress_runs -7.7 1.5]]] \
            [rounded [figures::next_stress_drive -7.7 [stress_runs -7.7 1.5 -4.7 1.8]]] \
            [rounded [figures::next_stress_drive 10 [stress_runs 10 1.5 13 1.6]]]
} -result {{next -4.7000} {next -1.7000} {next 15.0000}}

test stress-1.3 {a run at the limit itself is safe} -body {
    figures::next_stress_drive -7.7 [stress_runs -7.7 1.98]
} -result {next -4.7}

test stress-1.4 {over the limit at the start the drive steps down} -body {
    figures::next_stress_drive -7.7 [stress_runs -7.7 2.1]
} -result {next -10.7}

# Of the safe runs the highest drive counts, of those over the limit the lowest
test stress-1.5 {a bracket is halved, in either order} -body {
    list [rounded [figures::next_stress_drive -7.7 [stress_runs -7.7 1.5 -4.7 1.8 -1.7 2.1]]] \
            [rounded [figures::next_stress_drive -7.7 [stress_runs -1.7 2.1 -4.7 1.8 -7.7 1.5]]] \
            [rounded [figures::next_stress_drive -7.7 [stress_runs -1.7 2.1 -3.2 1.95 -2.45 2.025 -7.7 1.5]]]
} -result {{next -3.2000} {next -3.2000} {next -2.8250}}

test stress-1.6 {a bracket under 0.1 dB ends the search at its safe end, in either order} -body {
    list [figures::next_stress_drive 0 [stress_runs -2.0 1.97 -1.92 1.99]] \
            [figures::next_stress_drive 0 [stress_runs -1.92 1.99 -2.0 1.97]]
} -result {{bracketed -2.0} {bracketed -2.0}}

test stress-1.7 {a safe run at the ceiling ends the search above it} -body {
    figures::next_stress_drive 10 [stress_runs 10 1.5 13 1.6 15.0 1.7]
} -result {above 15.0}

test stress-1.8 {over the limit below a safe run is refused} -body {
    figures::next_stress_drive -7.7 [stress_runs -7.7 2.0 -4.7 1.9]
} -returnCodes error -result {peak Vds is over 1.98 V at -7.700 dBm but not at -4.700 dBm}

test stress-2.1 {the worst device, with its drain and source at the peak} -body {
    set table [table::read $drive_path]
    lassign [figures::stress_peak $table [figures::read_devices [case devices_worst_last.txt]]] vds name drain source
    list [near $vds 2.6 0.005] $name [near $drain 2.5 0.005] [near $source -0.1 0.005]
} -result {ok mworst ok ok}

test stress-2.2 {the names of a device list} -body {
    figures::read_devices [case devices_worst_first.txt]
} -result {mworst {v(d2) v(s2)} mmiddle {v(d1) v(s1)} mleast {v(d3) 0}}

# A search against a device whose peak rises 0.1 V a dB from 1.5 V at the
# start, 4 dBm less the 11.7 dB gain, so it passes 1.98 V 4.8 dB higher.
# Measured from the start, it is safe at 0, 3, 4.5, 4.6875 and 4.78125 dB and
# over at 6, 5.25 and 4.875 dB: the last bracket is 0.09375 dB wide. The
# gain reads 11.6998 dB, so the start is -7.6998 dBm. Returns the history's
# lines, the peak given as an expression in x, the dB from the start.
set start [lindex [figures::stress_start $high_path] 0]

proc model_search {peak_at {count 16}} {
    set runs {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [figures::next_stress_drive $::start $runs] state pin
        if {$state ne "next"} {
            break
        }
        set vds [apply [list x [list expr $peak_at]] [expr {$pin - $::start}]]
        lappend runs [list [format %.6f $pin] [format %.6f [expr {$pin + 10.7}]] [format %.6f $vds] m2p \
                [format %.6f [expr {$vds + 0.6}]] 0.6]
    }
    return $runs
}

proc history_file {name runs} {
    return [makeFile [join [lmap run $runs {join $run " "}] \n] $name]
}

proc run_at {name dbm} {
    set emf [emf_at $dbm]
    return [write_run $name [run_table $::grid [ports $emf [output_for $emf 10.7]]]]
}

set rising {1.5 + 0.1 * $x}

test stress-3.1 {a search on a known device ends at the safe end of its last bracket} -body {
    set runs [model_search $rising]
    set lines [figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_met.txt $runs]]
    list [llength $runs] [near [figure $lines pin_max_dbm] [expr {$start + 4.78125}] 1e-5] \
            [near [figure $lines pout_max_dbm] [expr {$start + 4.78125 + 10.7}] 1e-5] \
            [near [figure $lines vds_max_v] 1.978125 1e-5] [near [figure $lines drain_v] 2.578125 1e-5] \
            [figure $lines above_ceiling] [near [figure $lines bracket_db] 0.09375 1e-6] \
            [near [figure $lines over_vds_v] 1.9875 1e-6] [figure $lines runs] [lrange $lines end-1 end]
} -result {8 ok ok ok ok 0 ok ok 8 {{# worst device at the highest safe drive: m2p} {# worst device past the limit: m2p}}}

test stress-3.2 {a device that never reaches the limit is above the ceiling} -body {
    set runs [model_search {1.5 + 0.01 * $x}]
    set lines [figures::overdrive $high_path [run_at stress_last.txt 15.0] [history_file stress_above.txt $runs]]
    list [llength $runs] [figure $lines pin_max_dbm] [figure $lines above_ceiling] [regexp {bracket_db} $lines]
} -result {9 15 1 0}

test stress-3.3 {a search that runs out of runs with every run over the limit fails} -body {
    set runs [model_search {2.5}]
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_out.txt $runs]
} -returnCodes error -result {the search ended after 16 runs without a bracket: every run was over the limit}

test stress-3.4 {a search that stopped short of the limit and the ceiling fails} -body {
    set runs [model_search $rising 2]
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_short.txt $runs]
} -returnCodes error -result {the search ended after 2 runs without a bracket: no run was over the limit}

# Safe at 0, 3 and 4.5 dB, over at 6 and 5.25 dB
test stress-3.5 {a search cut off at its count with a bracket reports it} -body {
    set runs [model_search $rising 5]
    set lines [figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_count.txt $runs]]
    list [near [figure $lines pin_max_dbm] [expr {$start + 4.5}] 1e-5] [near [figure $lines bracket_db] 0.75 1e-5]
} -result {ok ok}

test stress-3.6 {a garbled history line fails} -body {
    set runs [model_search $rising]
    lset runs 3 2 1.9x
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_garbled.txt $runs]
} -returnCodes error -match glob -result {history *stress_garbled.txt line 4: expected drive, output, peak Vds, device, drain and source, got "-3.199* 1.9x m2p 2.550000 0.6"}

test stress-3.7 {a failed step in the history fails} -body {
    set runs [model_search $rising 3]
    set path [makeFile "[join [lmap run $runs {join $run " "}] \n]\nfailed: drive run at -3.500 dBm, not at the -3.200 dBm asked for" stress_failed.txt]
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] $path
} -returnCodes error -match glob -result {history *stress_failed.txt line 4: expected *, got "failed: drive run at -3.500 dBm, not at the -3.200 dBm asked for"}

test stress-3.8 {a run that is not the drive the search asked for fails} -body {
    set runs [model_search $rising]
    lset runs 3 0 [format %.6f [expr {[lindex $runs 3 0] + 0.1}]]
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs end 0]] [history_file stress_moved.txt $runs]
} -returnCodes error -match glob -result {history *stress_moved.txt line 4: a run at -3.0998 dBm where the search asked for -3.1998 dBm}

test stress-3.9 {a last run that is not the history's last line fails} -body {
    set runs [model_search $rising]
    figures::overdrive $high_path [run_at stress_last.txt [lindex $runs 2 0]] [history_file stress_other.txt $runs]
} -returnCodes error -match glob -result {the last run is not the last line of *stress_other.txt}

test stress-3.10 {an empty history fails} -body {
    figures::overdrive $high_path [run_at stress_last.txt $start] [makeFile "" stress_empty.txt]
} -returnCodes error -match glob -result {history *stress_empty.txt holds no run}

# One step of the deck: the first run is at the start, -7.7 dBm
set stress_devices [makeFile "* test devices\nm1p v(d1) v(s1)\nm2p v(d2) v(s2)" stress_devices.txt]
set stress_first [write_run stress_first.txt [run_table $grid \
        [concat [ports $drive_emf [output_for $drive_emf 10.7]] $nodes]]]

test stress-4.1 {a step adds the run to the history and asks for the next drive} -body {
    set history [file join [temporaryDirectory] stress_step_history.txt]
    file delete $history
    set raw [makeFile "" stress.raw]
    set lines [figures::stress_step $high_path $stress_first $history $stress_devices $raw]
    set runs [figures::read_stress_history $history]
    set raw_lines [read_raw $raw]
    list [llength $runs] [lindex $runs 0 0] [near [lindex $runs 0 2] 2.6 0.005] [lindex $runs 0 3] \
            [near_relative [lindex $raw_lines 10 1] [emf_at [expr {$start - 3.0}]] 1e-6] [lindex $raw_lines end] \
            [string match "# run at -7.700 dBm: m2p peaks at *; next -10.6998 dBm*" [lindex $lines 0]]
} -cleanup {
    file delete $history
    removeFile stress.raw
} -result [list 1 -7.699776 ok m2p ok "\t0" 1]

test stress-4.2 {a step on a run at another drive fails, says so in the history and stops the deck} -body {
    set history [file join [temporaryDirectory] stress_step_history.txt]
    file delete $history
    set raw [makeFile "" stress.raw]
    set caught [catch {figures::stress_step $high_path [run_at stress_wrong.txt -6.0] $history $stress_devices $raw} message]
    set channel [open $history r]
    set text [string trim [read $channel]]
    close $channel
    list $caught $message $text [lindex [read_raw $raw] end]
} -cleanup {
    file delete $history
    removeFile stress.raw
} -match glob -result [list 1 {drive run at -6.0* dBm, not at the -7.700 dBm asked for} {failed: drive run at -6.0* dBm, not at the -7.700 dBm asked for} "\t1"]

# M1's fingers

proc finger_codes {raw} {
    set lines [read_raw $raw]
    set start [lsearch -exact $lines Values:]
    set codes {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        lappend codes [lindex $line end]
    }
    return [list [lindex $lines 5] $codes]
}

test fingers-1.1 {the extracted fingers of M1 either way round, and no other device} -body {
    set raw [makeFile "" fingers.raw]
    set lines [figures::fingers [case cells_extracted.sp] $raw]
    list [lindex $lines 0] {*}[finger_codes $raw]
} -cleanup {
    removeFile fingers.raw
} -result {{# M1 (p side): 3 fingers} {No. Points: 3} {0 3 7}}

test fingers-1.2 {the schematic's single device is written as -1} -body {
    set raw [makeFile "" fingers.raw]
    figures::fingers [case cells_schematic.sp] $raw
    finger_codes $raw
} -cleanup {
    removeFile fingers.raw
} -result {{No. Points: 1} -1}

test fingers-1.3 {a finger on M1's gate between other nets is refused} -body {
    figures::fingers [case cells_misplaced.sp] [file join [temporaryDirectory] fingers_bad.raw]
} -returnCodes error -match glob -result {netlist *cells_misplaced.sp: device x5 on xpair_bp runs from cn to vss, not between cp and vss}

test fingers-1.4 {a netlist with no core, or no finger of M1, is refused} -body {
    set raw [file join [temporaryDirectory] fingers_bad.raw]
    list [catch {figures::fingers [case cutsail_linear.sp] $raw} message] $message \
            [catch {figures::fingers [case cells_schematic.sp.missing] $raw} message] $message
} -match glob -result {1 {netlist *cutsail_linear.sp: no subcircuit cutsail_core} 1 {netlist *cells_schematic.sp.missing: cannot open}}

test fingers-1.5 {a core with no finger on M1's gate is refused} -setup {
    set path [makeFile ".subckt cutsail_core gp gn\nX1 vss xpair_bn cn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends" cells_no_m1.sp]
} -body {
    figures::fingers $path [file join [temporaryDirectory] fingers_bad.raw]
} -cleanup {
    removeFile cells_no_m1.sp
} -returnCodes error -match glob -result {netlist *cells_no_m1.sp: no finger of M1 (gate xpair_bp, between cp and vss)}

# Idle currents

# pq = 1.8 V * (10 mA + 100 uA) = 18.18 mW, ipd = 3 nA + 2 nA = 0.005 uA. The
# supply current wakes with a 1 ns decay that is gone by 20 ns.
set on_columns {
    v(supply) 1.8
    i(vvdd_meter) {0.010 + 0.005 * exp(-$t / 1e-9)}
    i(viref_meter) 100e-6
    feed_p 4.9e-3
    feed_n 5.1e-3
}
set on_path [write_run idle_on.txt [run_table $grid_40 $on_columns]]
set pd_path [write_run idle_pd.txt [run_table $grid_40 {
    v(supply) 1.8
    i(vvdd_meter) 3e-9
    i(viref_meter) 2e-9
    feed_p 1e-9
    feed_n 1e-9
}]]

proc idle_figures {lines} {
    set result {}
    foreach name {pq_mw ipd_ua side_p_ma side_n_ma vdd_on_ma iref_on_ua vdd_pd_ua iref_pd_ua} {
        lappend result [figure $lines $name]
    }
    return $result
}

test idle-1.1 {settled currents} -body {
    set values [idle_figures [figures::idle $on_path $pd_path]]
    set result {}
    foreach value $values expected {18.18 0.005 4.9 5.1 10 100 0.003 0.002} {
        lappend result [near_relative $value $expected 1e-6]
    }
    return $result
} -result {ok ok ok ok ok ok ok ok}

# Swapped, the power-down run is read as the quiescent one and the other way
# round: pq = 1.8 V * 5 nA = 9e-6 mW, ipd = 10 mA + 100 uA = 10100 uA, and the
# side currents are the 1 nA left in power-down.
test idle-1.2 {ON and PD swapped give the other run's currents} -body {
    idle_figures [figures::idle $pd_path $on_path]
} -result {9e-06 10100 1e-06 1e-06 3e-06 0.002 10000 100}

# The means of the last two 10 ns windows are the ramp at 35 and 25 ns:
# 10.7 and 10.5 mA, 1.9 % apart
test idle-2.1 {a supply current still ramping by 2 % is refused} -body {
    set path [write_run idle_ramp.txt [run_table $grid_40 \
            [concat $on_columns {i(vvdd_meter) {0.010 * (1 + $t / 500e-9)}}]]]
    figures::idle $path $pd_path
} -returnCodes error -result {i(vvdd_meter) not settled: 0.0105 A, then 0.0107 A}

test idle-2.2 {a ramp of 0.2 % passes with the last window's mean} -body {
    set path [write_run idle_creep.txt [run_table $grid_40 \
            [concat $on_columns {i(vvdd_meter) {0.010 * (1 + $t / 5000e-9)}}]]]
    set values [idle_figures [figures::idle $path $pd_path]]
    list [near_relative [lindex $values 0] 18.306 1e-6] [near_relative [lindex $values 4] 10.07 1e-6]
} -result {ok ok}

test idle-2.3 {a side current still ramping is refused} -body {
    set path [write_run idle_side.txt [run_table $grid_40 \
            [concat $on_columns {feed_n {5.1e-3 * (1 - $t / 500e-9)}}]]]
    figures::idle $path $pd_path
} -returnCodes error -match glob -result {feed_n not settled: *}

test idle-2.4 {a run shorter than 20 ns is refused} -body {
    set path [write_run idle_short.txt [run_table [uneven_grid 15e-9 6.4e-12] $on_columns]]
    figures::idle $path $pd_path
} -returnCodes error -result {column i(vvdd_meter) does not cover -5.0 to 5.0 ns}

# Next drive

# The high-gain run reads 11.7 dB, so 4 dBm out wants -7.7 dBm in, an EMF of
# 0.184296 V per side; 0 dBm out wants -11.7 dBm, 0.116283 V

test drive-1.1 {the rawfile holds one variable, emf, in ngspice's ASCII layout} -body {
    set raw [makeFile "" drive.raw]
    figures::drive $high_path 4 $raw
    set lines [read_raw $raw]
    list [lrange $lines 0 8] [llength $lines] [regexp "^ 0\t\\S+\$" [lindex $lines 9]]
} -cleanup {
    removeFile drive.raw
} -result [list [list "Title: drive" "Date: none" "Plotname: drive" "Flags: real" \
        "No. Variables: 1" "No. Points: 1" "Variables:" "\t0\temf\tvoltage" "Values:"] 10 1]

foreach {target emf} {4 0.184296 0 0.116283} {
    test drive-1.2.$target "the EMF for $target dBm out" -body {
        set raw [makeFile "" drive.raw]
        set lines [figures::drive $high_path $target $raw]
        regexp "^ 0\t(\\S+)\$" [lindex [read_raw $raw] 9] -> value
        regexp {^# next drive (\S+) dBm, EMF (\S+) V per side$} [lindex $lines 0] -> pin_dbm printed
        list [near_relative $value $emf 1e-4] [near $pin_dbm [expr {$target - 11.7}] 0.02] \
                [near_relative $printed $value 1e-5]
    } -cleanup {
        removeFile drive.raw
    } -result {ok ok ok}
}

# Command line

set usage {figures: usage: tclsh figures.tcl func FILE | gain HG LG | lin SMALL DRIVE DEVICES | h2 FILE | idle ON PD | angle FILE COLUMN | drive FILE TARGET_DBM RAW | search SMALL LAST HISTORY RAW | p1db MODE SMALL LAST HISTORY COLUMN | fingers CELLS RAW | stress_step SMALL LAST HISTORY DEVICES RAW | overdrive SMALL LAST HISTORY}

test cli-1.1 {figures gain prints both figures and the low gain} -body {
    lassign [run_script figures.tcl gain $high_path $low_path] status out err
    list $status [near [figure [split $out \n] step_db] 3.4 0.02] [llength [split $out \n]] $err
} -result {0 ok 3 {}}

test cli-1.2 {figures lin} -body {
    lassign [run_script figures.tcl lin $high_path $drive_path [case devices_worst_last.txt]] status out err
    list $status [near [figure [split $out \n] vds_max_v] 2.6 0.005] $err
} -result {0 ok {}}

set raw_path [file join [temporaryDirectory] cli_drive.raw]

# Each table argument in turn, the others good
set positions [list \
        func {BAD} \
        gain [list BAD $low_path] \
        gain [list $high_path BAD] \
        lin [list BAD $drive_path [case devices_worst_first.txt]] \
        lin [list $high_path BAD [case devices_worst_first.txt]] \
        h2 {BAD} \
        idle [list BAD $pd_path] \
        idle [list $on_path BAD] \
        angle {BAD id_half} \
        drive [list BAD 4 $raw_path]]

set number 0
foreach {bench arguments} $positions {
    incr number
    foreach {name file message} {
        missing nofile.txt {no such file}
        empty empty.txt {file is empty}
        garbled garbled_not_number.txt {line 5: "8.4613S484e-01" is not a number}
    } {
        test cli-2.$number.$name "$bench with a $name input at argument [expr {[lsearch $arguments BAD] + 1}]" -body {
            file delete $raw_path
            set given [lreplace $arguments [lsearch $arguments BAD] [lsearch $arguments BAD] [case $file]]
            lassign [run_script figures.tcl $bench {*}$given] status out err
            list $status $out [string match "figures: table *$file*$message*" $err] [file exists $raw_path]
        } -result {1 {} 1 0}
    }
}

foreach {name file message} {
    missing nofile.txt {cannot open}
    empty empty.txt {no devices}
} {
    test cli-3.$name "lin with a $name device list" -body {
        run_script figures.tcl lin $high_path $drive_path [case $file]
    } -match glob -result [list 1 {} "figures: device list */$file: $message"]
}

test cli-3.garbled {lin with a garbled device list} -setup {
    set path [makeFile "* two devices\nm1 v(d1) v(s1)\nm2 v(d2)" two_fields.txt]
} -body {
    run_script figures.tcl lin $high_path $drive_path $path
} -cleanup {
    removeFile two_fields.txt
} -match glob -result {1 {} {figures: device list */two_fields.txt line 3: expected a name, a drain and a source}}

test cli-4.1 {angle with a column that is absent} -body {
    run_script figures.tcl angle $drive_path id_m1p
} -match glob -result {1 {} {figures: no column "id_m1p" in the table; present: *}}

test cli-4.2 {drive with a target that is not a number names it and writes nothing} -body {
    file delete $raw_path
    lassign [run_script figures.tcl drive $high_path four $raw_path] status out err
    list $status $out [string match {figures: *"four"*} $err] [file exists $raw_path]
} -result {1 {} 1 0}

foreach {number arguments} {
    1 {}
    2 {nobench x}
    3 {powers x}
    4 {func}
    5 {func a b}
    6 {gain a}
    7 {lin a b}
    8 {angle a}
    9 {drive a 4}
    10 {idle a b c}
} {
    test cli-5.$number "usage for \"$arguments\"" -body {
        run_script figures.tcl {*}$arguments
    } -result [list 1 {} $usage]
}

file delete $raw_path

cleanupTests
