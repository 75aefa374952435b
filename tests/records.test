source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts mismatch_record.tcl]

set records [case records]
set limits_path [file join $::root signoff cutsail.limits.toml]

# A scratch copy of a case folder, to plant a fault in
proc scratch_copy {name} {
    set target [file join [temporaryDirectory] $name]
    file delete -force $target
    file mkdir [temporaryDirectory]
    file copy [file join $::records $name] $target
    return $target
}

# The table row of a figure in a record
proc record_row {text figure} {
    foreach line [split $text \n] {
        if {[string match "| $figure |*" $line]} {
            return $line
        }
    }
    return "no row for $figure"
}

proc bounds {min max} {
    return [dict create min $min max $max unit "" stretch false rows {}]
}

# Statistics

test statistics-known {mean and sample sigma of a known set} -body {
    set stats [mismatch::statistics {2 4 4 4 5 5 7 9}]
    list [near [dict get $stats mean] 5.0 1e-12] \
            [near [dict get $stats sigma] [expr {sqrt(32.0 / 7)}] 1e-12] \
            [dict get $stats count]
} -result {ok ok 8}

test statistics-shifted {sigma ignores an offset, mean follows it} -body {
    set stats [mismatch::statistics {-48 -46 -46 -46 -45 -45 -43 -41}]
    list [near [dict get $stats mean] -45.0 1e-12] \
            [near [dict get $stats sigma] [expr {sqrt(32.0 / 7)}] 1e-12]
} -result {ok ok}

test statistics-one-value {one value has no sigma} -body {
    mismatch::statistics {3.0}
} -returnCodes error -match glob -result {1 values*}

# Worst sample

test worst-max-first {max limit, worst first} -body {
    mismatch::worst {1 -31 2 -35 3 -60} [bounds "" -30]
} -result {1 -31}

test worst-max-last {max limit, worst last} -body {
    mismatch::worst {1 -60 2 -35 3 -31} [bounds "" -30]
} -result {3 -31}

test worst-min-first {min limit, worst first} -body {
    mismatch::worst {1 8.5 2 9 3 11} [bounds 8 ""]
} -result {1 8.5}

test worst-min-last {min limit, worst last} -body {
    mismatch::worst {1 11 2 9 3 8.5} [bounds 8 ""]
} -result {3 8.5}

test worst-both-upper {two bounds, the upper one nearer} -body {
    list [mismatch::worst {1 2.1 2 4.45 3 3.0} [bounds 2 4.5]] \
            [mismatch::worst {1 3.0 2 4.45 3 2.1} [bounds 2 4.5]]
} -result {{2 4.45} {2 4.45}}

test worst-both-lower {two bounds, the lower one nearer} -body {
    list [mismatch::worst {1 4.4 2 2.05 3 3.0} [bounds 2 4.5]] \
            [mismatch::worst {1 3.0 2 2.05 3 4.4} [bounds 2 4.5]]
} -result {{2 2.05} {2 2.05}}

test worst-outside {a miss is worse than any value inside} -body {
    list [mismatch::worst {1 -30.5 2 -29 3 -30.1} [bounds "" -30]] \
            [mismatch::worst {1 7.9 2 8.1 3 12} [bounds 8 ""]]
} -result {{2 -29} {1 7.9}}

test worst-no-limit {a figure with no limit has no worst} -body {
    mismatch::worst {1 1.0 2 2.0} [bounds "" ""]
} -returnCodes error -result {no limit to find a worst value against}

# Pass and miss marking

test verdict-min {at least 8} -body {
    lmap value {7.99 8 8.01} {crossings::verdict $value [bounds 8 ""]}
} -result {misses meets meets}

test verdict-max {at most 1.98} -body {
    lmap value {1.97 1.98 1.99} {crossings::verdict $value [bounds "" 1.98]}
} -result {meets meets misses}

test verdict-negative-max {at most -7 dB} -body {
    lmap value {-7.5 -7 -6.5} {crossings::verdict $value [bounds "" -7]}
} -result {meets meets misses}

test verdict-both {2 to 4.5} -body {
    lmap value {1.9 2 3 4.5 4.6} {crossings::verdict $value [bounds 2 4.5]}
} -result {misses meets meets meets misses}

test verdict-none {no limit, no verdict} -body {
    crossings::verdict 1.5 [bounds "" ""]
} -result {}

# Limits

test limits-locked {the locked limits of the recorded figures} -body {
    set limits [crossings::read_limits $limits_path]
    lmap figure {gain.hg_db gain.step_db h2.hd2_dbc lin.vds_max_v sparam.mu_cm_hg idle.ipd_ua idle.side_p_ma} {
        crossings::limit_text [crossings::limit_of $limits $figure]
    }
} -result {{at least 8 dB} {2 to 4.5 dB} {at most -30 dBc} {at most 1.98 V} {at least 1.05} {at most 20 uA (stretch)} none}

test limits-garbled {a spec line that does not parse} -body {
    crossings::read_limits [file join $records limits_garbled.toml]
} -returnCodes error -match glob -result {*line 4 unreadable: min = eight}

test limits-disagree {two rows of one figure with different limits} -body {
    crossings::limit_of [crossings::read_limits [file join $records limits_disagree.toml]] gain.hg_db
} -returnCodes error -result {the rows of gain.hg_db give different limits}

test limits-missing {no limits file} -body {
    crossings::read_limits [file join $records no_such.toml]
} -returnCodes error -match glob -result {no limits file at *}

# Post output and decks

test post-good {figures and comments} -body {
    crossings::read_post [file join $records crossings tt@1.62 spec gain tt_vdd_1.62 post.log]
} -result {hg_db 7.5 step_db 4.5}

test post-missing {no post.log} -body {
    crossings::read_post [file join $records no_such.log]
} -returnCodes error -match glob -result {no post output at *}

foreach {name pattern} {
    post_with_unit.log {*line 1 unreadable: hg_db = 11.2 dB}
    post_nan.log {*line 1 unreadable: hg_db = nan}
    post_error.log {*line 1 unreadable: figures: no power*}
    post_twice.log {*prints hg_db twice}
    post_empty.log {*holds no figures}
} {
    test post-garbled-$name "garbled post output: $name" -body {
        crossings::read_post [file join $records $name]
    } -returnCodes error -match glob -result $pattern
}

test deck-supply {the supply a run used} -body {
    crossings::read_deck [file join $records crossings tt@1.62 spec gain tt_vdd_1.62 run.sp] 1.62
} -result {{tt, 1.62 V, 27 C} 1.62}

test deck-wrong-supply {a run at another supply than asked} -body {
    crossings::read_deck [file join $records deck_wrong_supply.sp] 1.62
} -returnCodes error -match glob -result {*ran at vdd=1.8, not at the 1.62 V asked for}

test deck-no-mismatch {a sample run with the mismatch switched off} -body {
    mismatch::check_deck [file join $records deck_no_mismatch.sp] 1
} -returnCodes error -match glob -result {*does not switch the PDK's mismatch on}

test deck-wrong-seed {a sample run with another seed} -body {
    mismatch::check_deck [file join $records mismatch spec h2 tt_sample_2 run.sp] 3
} -returnCodes error -match glob -result {*is not seeded with 3}

# Crossings record

test crossings-marks {misses are marked, figures at their limit are not} -body {
    lassign [run_record crossings_record.tcl [file join $records crossings] $limits_path tt@1.62] status out err
    list $status \
            [record_row $out gain.hg_db] [record_row $out gain.step_db] \
            [record_row $out lin.pout_dbm] [record_row $out lin.vds_max_v] \
            [record_row $out sparam.mu_cm_hg] [record_row $out sparam.mu_dm_lg] \
            [record_row $out sparam.s11_max_db] [record_row $out idle.side_p_ma] \
            [regexp {3 figures miss their limit} $out]
} -result [list 0 \
        {| gain.hg_db | at least 8 dB | **7.50 misses** |} \
        {| gain.step_db | 2 to 4.5 dB | 4.50 |} \
        {| lin.pout_dbm | at least 3 dBm | 3.00 |} \
        {| lin.vds_max_v | at most 1.98 V | **1.990 misses** |} \
        {| sparam.mu_cm_hg | at least 1.05 | **1.0400 misses** |} \
        {| sparam.mu_dm_lg | at least 1.05 | 1.0500 |} \
        {| sparam.s11_max_db | at most -7 dB | -7.00 |} \
        {| idle.side_p_ma | none | 1.500 |} \
        1]

test crossings-missing-run {a missing run folder fails and is printed as failed} -body {
    set folder [scratch_copy crossings]
    file delete -force [file join $folder tt@1.62 spec lin tt_vdd_1.62]
    lassign [run_record crossings_record.tcl $folder $limits_path tt@1.62] status out err
    list $status [record_row $out lin.pout_dbm] [record_row $out gain.hg_db] \
            [regexp {lin at tt@1.62: no run of lin} $out] $err
} -cleanup {
    file delete -force $folder
} -result {1 {| lin.pout_dbm | at least 3 dBm | **FAILED** |} {| gain.hg_db | at least 8 dB | **7.50 misses** |} 1 {crossings_record: some runs gave no figure}}

test crossings-missing-crossing {a crossing that was never run fails} -body {
    lassign [run_record crossings_record.tcl [file join $records crossings] $limits_path tt@1.62 ss_cold@1.98] status out err
    list $status [record_row $out idle.pq_mw]
} -result {1 {| idle.pq_mw | at most 30 mW | 5.500 | **FAILED** |}}

test crossings-garbled {a garbled post.log fails and is printed as failed} -body {
    set folder [scratch_copy crossings]
    file copy -force [file join $records post_with_unit.log] [file join $folder tt@1.62 spec gain tt_vdd_1.62 post.log]
    lassign [run_record crossings_record.tcl $folder $limits_path tt@1.62] status out err
    list $status [record_row $out gain.hg_db] [record_row $out gain.step_db] [regexp {unreadable: hg_db = 11.2 dB} $out]
} -cleanup {
    file delete -force $folder
} -result {1 {| gain.hg_db | at least 8 dB | **FAILED** |} {| gain.step_db | 2 to 4.5 dB | **FAILED** |} 1}

test crossings-figure-missing {a post.log without one figure fails that figure} -body {
    set folder [scratch_copy crossings]
    set channel [open [file join $folder tt@1.62 spec idle tt_vdd_1.62 post.log] w]
    puts $channel "pq_mw = 5.5\nipd_ua = 1e-05\nside_p_ma = 1.5"
    close $channel
    lassign [run_record crossings_record.tcl $folder $limits_path tt@1.62] status out err
    list $status [record_row $out idle.side_n_ma] [record_row $out idle.side_p_ma]
} -cleanup {
    file delete -force $folder
} -result {1 {| idle.side_n_ma | none | **FAILED** |} {| idle.side_p_ma | none | 1.500 |}}

test crossings-wrong-supply {a run at another supply fails} -body {
    set folder [scratch_copy crossings]
    file copy -force [file join $records deck_wrong_supply.sp] [file join $folder tt@1.62 spec sparam tt_vdd_1.62 run.sp]
    lassign [run_record crossings_record.tcl $folder $limits_path tt@1.62] status out err
    list $status [record_row $out sparam.mu_dm_hg]
} -cleanup {
    file delete -force $folder
} -result {1 {| sparam.mu_dm_hg | at least 1.05 | **FAILED** |}}

# Mismatch record

test mismatch-figures {mean, sigma, worst and misses of three samples} -body {
    lassign [run_record mismatch_record.tcl [file join $records mismatch] 3 $limits_path] status out err
    list $status [record_row $out h2.hd2_dbc] [record_row $out gain.hg_db] [record_row $out gain.step_db]
} -result [list 0 \
        {| h2.hd2_dbc | 3 | -40.00 | 15.00 | **-25.00 misses** (seed 2) | at most -30 dBc | 1 |} \
        {| gain.hg_db | 3 | 10.000 | 1.500 | 8.500 (seed 1) | at least 8 dB | 0 |} \
        {| gain.step_db | 3 | 3.200 | 1.114 | 4.400 (seed 2) | 2 to 4.5 dB | 0 |}]

test mismatch-missing-sample {fewer samples than asked for fails} -body {
    lassign [run_record mismatch_record.tcl [file join $records mismatch] 4 $limits_path] status out err
    list $status [record_row $out gain.hg_db] [regexp {no run folder \S+tt_sample_4} $out]
} -result {1 {| gain.hg_db | 3 | 10.000 | 1.500 | 8.500 (seed 1) | at least 8 dB | 0 |} 1}

test mismatch-missing-folder {no run folder at all} -body {
    run_record mismatch_record.tcl [file join $records no_such] 3 $limits_path
} -result [list 1 {} "mismatch_record: no run folder at [file join $records no_such spec]"]

test mismatch-garbled {a garbled post.log fails} -body {
    set folder [scratch_copy mismatch]
    file copy -force [file join $records post_nan.log] [file join $folder spec gain tt_sample_3 post.log]
    lassign [run_record mismatch_record.tcl $folder 3 $limits_path] status out err
    list $status [record_row $out gain.hg_db] [regexp {unreadable: hg_db = nan} $out]
} -cleanup {
    file delete -force $folder
} -result {1 {| gain.hg_db | 2 | 9.250 | 1.061 | 8.500 (seed 1) | at least 8 dB | 0 |} 1}

test mismatch-no-switch {a sample without mismatch fails} -body {
    set folder [scratch_copy mismatch]
    file copy -force [file join $records deck_no_mismatch.sp] [file join $folder spec h2 tt_sample_1 run.sp]
    lassign [run_record mismatch_record.tcl $folder 3 $limits_path] status out err
    list $status [regexp {does not switch the PDK's mismatch on} $out]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test mismatch-count {the sample count must be a number} -body {
    run_record mismatch_record.tcl [file join $records mismatch] three $limits_path
} -result {1 {} {mismatch_record: the sample count must be a whole number of at least 2, got "three"}}

# Wake-up record

test wake-known {func's read against the long run, with its own movement} -body {
    lassign [run_record wake_record.tcl [file join $records wake] tt,ss_hot] status out err
    set lines [split $out \n]
    list $status [lsearch -inline $lines "| ss_hot |*"] [lindex $lines end] \
            [regexp {func reads the gain at 470 ns} $out] [regexp {wake reads the same gain at 1500 ns} $out] $err
} -result {0 {| ss_hot | 10.5440 | +0.0213 | 10.5450 | -0.0010 |} {The largest difference, 0.0010 dB, is within 0.05 dB.} 1 1 {}}

test wake-unsettled {a func read 0.1 dB off the long run fails and says so} -body {
    set folder [scratch_copy wake]
    set channel [open [file join $folder spec func tt post.log] w]
    puts $channel "hg_gain_db = 12.4693\n# output moved +0.0450 dB over the last 100 ns"
    close $channel
    lassign [run_record wake_record.tcl $folder tt,ss_hot] status out err
    list $status [lindex [split $out \n] end]
} -cleanup {
    file delete -force $folder
} -result {1 {The largest difference, 0.1000 dB, is over 0.05 dB: func reads an unsettled gain.}}

test wake-no-movement {a func post.log without its movement is refused} -body {
    set folder [scratch_copy wake]
    set channel [open [file join $folder spec func ss_hot post.log] w]
    puts $channel "hg_gain_db = 10.544"
    close $channel
    lassign [run_record wake_record.tcl $folder tt,ss_hot] status out err
    list $status $out [string match "wake_record: */ss_hot/post.log holds no settling movement" $err]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test wake-stops-differ {func runs of different lengths are refused} -body {
    set folder [scratch_copy wake]
    set channel [open [file join $folder spec func tt func.txt] w]
    puts $channel " time v(outp)\n 4.0e-07 0.1\n 5.5e-07 0.1"
    close $channel
    lassign [run_record wake_record.tcl $folder tt,ss_hot] status out err
    list $status $out $err
} -cleanup {
    file delete -force $folder
} -result {1 {} {wake_record: func stops at different times at different corners: 550 tt 470 ss_hot}}

test wake-missing-corner {a corner that was not run is refused} -body {
    lassign [run_record wake_record.tcl [file join $records wake] tt,ff_cold] status out err
    list $status $out [string match "wake_record: no file at */ff_cold/post.log" $err]
} -result {1 {} 1}

cleanupTests
