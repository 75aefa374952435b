source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root scripts datasheet.tcl]

set inputs [case datasheet]
set config [datasheet::read_config [file join $::root signoff cutsail.toml]]
set corners [dict keys [dict get $config corners]]

# Runs the generator in its own tclsh; returns {status stdout stderr}
proc run_datasheet {args} {
    close [file tempfile error_path]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts datasheet.tcl] {*}$args 2> $error_path} out options]} {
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

# A scratch copy of the inputs, a doc folder with a layout picture and a work folder
proc scratch {name} {
    set folder [file join [temporaryDirectory] datasheet_$name]
    file delete -force $folder
    file mkdir $folder
    file copy $::inputs [file join $folder inputs]
    file mkdir [file join $folder doc]
    close [open [file join $folder doc layout.png] w]
    return $folder
}

proc options_of {folder} {
    set inputs [file join $folder inputs]
    return [list --values [file join $inputs values.csv] --run "test run" --records $inputs \
            --sparam [file join $inputs sparam] --doc [file join $folder doc] --work [file join $folder work]]
}

proc read_scratch {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_scratch {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Replaces one exact line of a file
proc edit_line {path old new} {
    set lines [split [read_scratch $path] \n]
    set at [lsearch -exact $lines $old]
    if {$at < 0} {
        error "no line \"$old\" in $path"
    }
    write_scratch $path [join [lreplace $lines $at $at {*}$new] \n]
}

proc table_line {text first} {
    foreach line [split $text \n] {
        if {[string match "| $first |*" $line]} {
            return $line
        }
    }
    return "no line for $first"
}

# Picking

test extremes-rising {least and greatest, rising} -body {
    datasheet::extremes {a 1 b 2 c 3}
} -result {1 a 3 c}

test extremes-falling {least and greatest, falling} -body {
    datasheet::extremes {a 3 b 2 c 1}
} -result {1 c 3 a}

test extremes-ties {the first of equals} -body {
    datasheet::extremes {a 2 b 1 c 1 d 2}
} -result {1 b 2 a}

test worst-max {at most: the largest, either order} -body {
    set spec {name h max -30}
    list [datasheet::worst {s1 -40 s2 -60} $spec] [datasheet::worst {s1 -60 s2 -40} $spec]
} -result {{s1 -40} {s2 -40}}

test worst-min {at least: the smallest, either order} -body {
    set spec {name g min 8}
    list [datasheet::worst {s1 9 s2 12} $spec] [datasheet::worst {s1 12 s2 9} $spec]
} -result {{s1 9} {s2 9}}

test worst-both {two bounds: the nearer one, either order} -body {
    set spec {name m min 2 max 4.5}
    list [datasheet::worst {s1 4.4 s2 2.5} $spec] [datasheet::worst {s1 2.05 s2 4.4} $spec]
} -result {{s1 4.4} {s1 2.05}}

test worst-no-limit {a row without a limit has no worst} -body {
    datasheet::worst {s1 1} {name x}
} -returnCodes error -result {row x has no limit to find a worst value against}

# Rows of values.csv

set values [datasheet::read_values [file join $inputs values.csv]]

proc summary {name} {
    return [datasheet::summarize $::values [dict get $::config specs $name] $::corners]
}

test summary-corners {min, typ and max over the seven corners} -body {
    set summary [summary hg_gain]
    lmap key {kind min min_at typ max max_at status} {dict get $summary $key}
} -result {corners 15 ss_hot 20 25 ff_cold met}

test summary-tie {of equal values the first corner is named} -body {
    set summary [summary mode_step]
    lmap key {min min_at max max_at} {dict get $summary $key}
} -result {2 ff_cold_passives_high 4 ss_hot}

test summary-samples {mean and worst of the 30 samples} -body {
    set summary [summary second_harmonic]
    list [dict get $summary kind] [dict get $summary count] [near [dict get $summary mean] -60 1e-9] \
            [dict get $summary worst] [dict get $summary worst_at]
} -result {samples 30 ok -40 {sample 7}}

test summary-one-corner {a row of one corner other than tt} -body {
    set summary [summary powerdown_current]
    list [dict get $summary kind] [dict get $summary value] [dict get $summary at]
} -result {one 1 ff_hot}

test summary-line-one-corner {its value goes to the side of its limit} -body {
    set spec [dict get $config specs powerdown_current]
    datasheet::spec_line $spec [summary powerdown_current]
} -result {| powerdown_current | supply current with the power-down pin asserted |  |  | 1 (ff_hot) | uA | at most 20 uA (stretch) | met | extracted | sign-off |}

test source-netlists {configured and layout are extracted, a model row says so} -body {
    list [datasheet::source_of [dict get $config specs hg_gain] {configured layout}] \
            [datasheet::source_of [dict get $config specs second_harmonic] schematic] \
            [datasheet::source_of [dict get $config specs model_hg_small] configured]
} -result {extracted schematic {model against extracted}}

test source-unknown {an unknown netlist fails} -body {
    datasheet::source_of [dict get $config specs hg_gain] drawn
} -returnCodes error -result {values.csv, row hg_gain: unknown netlist "drawn" (configured, layout or schematic expected)}

test summary-missed {a figure outside its limit is marked} -body {
    set changed [dict replace $values pae [dict create tt {14 % configured}]]
    dict get [datasheet::summarize $changed [dict get $config specs pae] $corners] status
} -result missed

test summary-missing-corner {a missing corner is named} -body {
    set changed [dict remove $values hg_gain]
    dict set changed hg_gain [dict remove [dict get $values hg_gain] ss_hot]
    dict get [datasheet::summarize $changed [dict get $config specs hg_gain] $corners] missing
} -result ss_hot

test summary-missing-sample {a missing sample is named} -body {
    set changed [dict remove $values second_harmonic]
    dict set changed second_harmonic [dict remove [dict get $values second_harmonic] "tt sample 12"]
    dict get [datasheet::summarize $changed [dict get $config specs second_harmonic] $corners] missing
} -result {{tt sample 12}}

test summary-unit {a unit other than the configuration's fails} -body {
    set changed [dict replace $values quiescent_power [dict create tt {10 W configured}]]
    datasheet::summarize $changed [dict get $config specs quiescent_power] $corners
} -returnCodes error -result {values.csv gives quiescent_power at tt in "W", the configuration in "mW"}

test values-header {a wrong header fails} -body {
    datasheet::read_values [makeFile "row,corner,value,unit,netlist\nhg_gain,tt,1,dB,configured" header.csv]
} -returnCodes error -match glob -result {*header.csv line 1: the header is*}

test values-not-number {a value that is not a number fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit,netlist\nhg_gain,tt,nan,dB,configured" nan.csv]
} -returnCodes error -match glob -result {*nan.csv line 2: hg_gain at tt is "nan", not a number}

test values-ragged {a line of four fields fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit,netlist\nhg_gain,tt,12,dB" ragged.csv]
} -returnCodes error -match glob -result {*ragged.csv line 2: 4 fields where the header has 5}

test values-twice {a figure given twice fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit,netlist\nhg_gain,tt,12,dB,configured\nhg_gain,tt,13,dB,configured" twice.csv]
} -returnCodes error -match glob -result {*twice.csv line 3: hg_gain at tt is given twice}

test values-empty {a header alone fails} -body {
    datasheet::read_values [makeFile "row,where,value,unit,netlist" header_only.csv]
} -returnCodes error -match glob -result {*header_only.csv holds a header and no figures}

test values-quoted {quoted fields are read} -body {
    dict get [datasheet::read_values [makeFile "row,where,value,unit,netlist\n\"h2\",\"tt sample 1\",-60,dBc,configured" quoted.csv]] h2
} -result {{tt sample 1} {-60 dBc configured}}

# Records

test record-date {the date of the make target's paragraph} -body {
    set today [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set path [makeFile "# Title\n\nGenerated by `make angle` on $today from a run.\n\n| a |\n|---|\n| 1 |" dated.md]
    set record [datasheet::read_record $path angle]
    expr {[dict get $record title] eq "Title" && [dict get $record date] eq $today}
} -result 1

test record-wrong-target {a record of another make target fails} -body {
    datasheet::read_record [makeFile "# Title\n\nGenerated by `make wake`.\n" wrong_target.md] angle
} -returnCodes error -match glob -result {*wrong_target.md was written by `make wake`, not by `make angle`}

test record-no-title {a record without a title line fails} -body {
    datasheet::read_record [makeFile "Generated by `make angle`.\n" untitled.md] angle
} -returnCodes error -match glob -result {*untitled.md does not begin with a title line}

test record-no-table {a record without its table fails} -body {
    set record [datasheet::read_record [makeFile "# Title\n\n| other |\n|---|\n| 1 |" no_table.md] twotone]
    datasheet::read_twotone $record
} -returnCodes error -match glob -result {*no_table.md has no table with the header "| mode | drive per tone (dBm) |*}

test angle-read {the angle record of the inputs} -body {
    set angle [datasheet::read_angle [datasheet::read_record [file join $inputs angle.md] angle] $corners]
    list [dict get $angle tt HG] [dict get $angle ff_cold_passives_high LG]
} -result {{20.00 -10.00 9.00 200.0 10.00 1} {21.00 -8.00 12.00 170.0 17.00 1}}

test angle-spread {min, typ and max of the angle over the corners} -body {
    set angle [datasheet::read_angle [datasheet::read_record [file join $inputs angle.md] angle] $corners]
    list [datasheet::spread $angle $corners HG 3] [datasheet::spread $angle $corners LG 3]
} -result {{190.0 ff_cold_passives_high 200.0 220.0 ff_hot} {170.0 ff_cold_passives_high 190.0 200.0 ff_hot}}

test angle-missing-corner {an angle record without a corner fails} -body {
    set folder [scratch angle_corner]
    set path [file join $folder inputs angle.md]
    edit_line $path "| ss_hot | LG | 12.00 | -3.00 | 8.00 | 180.0 | 10.00 | 1 |" {}
    datasheet::read_angle [datasheet::read_record $path angle] $corners
} -returnCodes error -match glob -result {*angle.md has no row for ss_hot LG}

test angle-garbled {a cell that is not a number fails} -body {
    set folder [scratch angle_garbled]
    set path [file join $folder inputs angle.md]
    edit_line $path "| tt | HG | 20.00 | -10.00 | 9.00 | 200.0 | 10.00 | 1 |" \
            [list "| tt | HG | 20.00 | -10.00 | 9.00 | FAILED | 10.00 | 1 |"]
    datasheet::read_angle [datasheet::read_record $path angle] $corners
} -returnCodes error -match glob -result {*angle.md line 8: "angle (deg)" is "FAILED", not a number}

test angle-ragged {a row short of a cell fails} -body {
    set folder [scratch angle_ragged]
    set path [file join $folder inputs angle.md]
    edit_line $path "| tt | LG | 17.00 | -5.00 | 11.00 | 190.0 | 12.00 | 1 |" \
            [list "| tt | LG | 17.00 | -5.00 | 11.00 | 190.0 | 12.00 |"]
    datasheet::read_angle [datasheet::read_record $path angle] $corners
} -returnCodes error -match glob -result {*angle.md line 9: 7 cells where the header has 8}

test compression-order {the curve comes back in rising drive} -body {
    set compression [datasheet::read_compression [datasheet::read_record [file join $inputs compression.md] compression]]
    lmap row [dict get $compression curve LG] {lindex $row 0}
} -result {-30 -20 -10 0}

test compression-past-fit {no model past its fit, and no phase change there} -body {
    set compression [datasheet::read_compression [datasheet::read_record [file join $inputs compression.md] compression]]
    set last [lindex [dict get $compression curve HG] end]
    list $last [datasheet::phase_change [lindex $last 8] 175.0]
} -result {{4 16.00 12.00 -160.0 25.00 12.00 {} {} {}} {}}

test compression-pae {supply current and PAE come with every drive} -body {
    set compression [datasheet::read_compression [datasheet::read_record [file join $inputs compression.md] compression]]
    lmap row [dict get $compression curve LG] {lrange $row 4 5}
} -result {{8.00 0.01} {8.10 0.05} {9.00 0.50} {18.00 9.00}}

test compression-no-pae {a record without the PAE columns fails} -body {
    set folder [scratch compression_old]
    set path [file join $folder inputs compression.md]
    edit_line $path "| mode | drive (dBm) | extracted output (dBm) | extracted gain (dB) | extracted phase (deg) | supply current (mA) | PAE (%) | model output (dBm) | model gain (dB) | model phase (deg) |" \
            [list "| mode | drive (dBm) | extracted output (dBm) | extracted gain (dB) | extracted phase (deg) | model output (dBm) | model gain (dB) | model phase (deg) |"]
    datasheet::read_compression [datasheet::read_record $path compression]
} -returnCodes error -match glob -result {*compression.md has no table with the header "| mode | drive (dBm) |*| PAE (%) |*"}

test compression-failed {a failed run of the sweep fails} -body {
    set folder [scratch compression_failed]
    set path [file join $folder inputs compression.md]
    edit_line $path "| LG | -20 | -3.00 | 17.00 | 5.0 | 8.10 | 0.05 | -3.00 | 17.00 | 6.0 |" \
            [list "| LG | -20 | failed | failed | failed | failed | failed | -3.00 | 17.00 | 6.0 |"]
    datasheet::read_compression [datasheet::read_record $path compression]
} -returnCodes error -match glob -result {*compression.md line 17: "extracted output (dBm)" is "failed", not a number}

test compression-one-drive {a mode of one drive fails} -body {
    set folder [scratch compression_drive]
    set path [file join $folder inputs compression.md]
    foreach drive {-30 -20 -10} {
        set lines [split [read_scratch $path] \n]
        write_scratch $path [join [lsearch -all -inline -not -glob $lines "| LG | $drive |*"] \n]
    }
    datasheet::read_compression [datasheet::read_record $path compression]
} -returnCodes error -match glob -result {*compression.md: the curve holds fewer than two drives in LG}

test definitions-read {the angle's other definitions} -body {
    set definitions [datasheet::read_definitions [datasheet::read_record [file join $inputs angle.md] angle] $corners]
    list [dict get $definitions tt HG] [datasheet::spread $definitions $corners LG 2]
} -result {{200.0 180.0 190.0 170.0 8.00 6.00 0.730 0.060 0.400} {160.0 ff_cold_passives_high 180.0 190.0 ff_hot}}

test definitions-drive {the drive angle over the corners} -body {
    set definitions [datasheet::read_definitions [datasheet::read_record [file join $inputs angle.md] angle] $corners]
    list [datasheet::spread $definitions $corners HG 3] [datasheet::spread $definitions $corners LG 3]
} -result {{160.0 ff_cold_passives_high 170.0 190.0 ff_hot} {140.0 ff_cold_passives_high 160.0 170.0 ff_hot}}

# At tt the inputs read 200, 180, 190 and 170 degrees in high gain and 10
# less each in low gain
test whole-angle-text {the four definitions and their spread at tt, stated once} -body {
    set folder [scratch angle_text]
    run_datasheet {*}[options_of $folder]
    set text [read_scratch [file join $folder doc datasheet.md]]
    set data [split [string trim [read_scratch [file join $folder work datasheet_angle.dat]]] \n]
    list [llength [regexp -all -inline {At tt the four read} $text]] \
            [regexp {At tt the four read 170\.0 to 200\.0 degrees in high gain and 160\.0 to 190\.0 in low gain\.} $text] \
            [table_line $text "conduction angle of M1 at P1dB, drive angle 2 acos(-Vov/A), low gain"] \
            [lindex [lsearch -all -inline -not -regexp $data {^(#|$)}] 0]
} -result [list 1 1 \
        {| conduction angle of M1 at P1dB, drive angle 2 acos(-Vov/A), low gain | 140.0 (ff_cold_passives_high) | 160.0 | 170.0 (ff_hot) | deg | extracted | `make angle` |} \
        {0 tt 200 190 180 170 190 180 170 160}]

test definitions-missing {an angle record without the definitions fails} -body {
    set path [makeFile "# Angle\n\n$datasheet::angle_header\n|---|---|---|---|---|---|---|---|\n| tt | HG | 20.00 | -10.00 | 9.00 | 200.0 | 10.00 | 1 |" angle_only.md]
    datasheet::read_definitions [datasheet::read_record $path angle] tt
} -returnCodes error -match glob -result {*angle_only.md has no table with the header "| corner | mode | above 1 % of peak (deg) |*}

# Absolute maximum input

test overdrive-read {each corner's safe input, above the ceiling where it is, and the aim} -body {
    set overdrive [datasheet::read_overdrive [datasheet::read_record [file join $inputs overdrive.md] overdrive] $corners]
    list [dict get $overdrive tt] [dict get $overdrive ss_hot] [dict get $overdrive ff_cold]
} -result {{15 1 9.14 1.766 -10.00 25.00 0} {-6.50 0 4.10 1.975 -8.00 1.50 1.50} {-8.00 0 8.20 1.970 -12.00 4.00 0}}

test overdrive-least {the least over the corners, its cells and the corners short of the aim} -body {
    set overdrive [datasheet::read_overdrive [datasheet::read_record [file join $inputs overdrive.md] overdrive] $corners]
    datasheet::overdrive_cells $overdrive $corners
} -result {-8.00 ff_cold {{-8.00 (ff_cold)} {above 15.00} {above 15.00 (tt)}} ss_hot}

test overdrive-all-above {every corner above the ceiling rates the input above it} -body {
    set overdrive {}
    foreach corner $corners {
        dict set overdrive $corner {15 1 9 1.7 -10 25 0}
    }
    lrange [datasheet::overdrive_cells $overdrive $corners] 0 2
} -result {15 tt {{above 15.00 (tt)} {above 15.00} {above 15.00 (tt)}}}

test overdrive-partial {a record without every corner fails} -body {
    set folder [scratch overdrive_partial]
    set path [file join $folder inputs overdrive.md]
    edit_line $path "| ff_hot | -4.00 | 8.50 | M2 (n side) | 1.978 | -11.00 | 7.00 | met | 10 |" {}
    datasheet::read_overdrive [datasheet::read_record $path overdrive] $corners
} -returnCodes error -match glob -result {*overdrive.md has no row for ff_hot}

test overdrive-failed {a failed corner fails} -body {
    set folder [scratch overdrive_failed]
    set path [file join $folder inputs overdrive.md]
    edit_line $path "| ff_hot | -4.00 | 8.50 | M2 (n side) | 1.978 | -11.00 | 7.00 | met | 10 |" \
            [list "| ff_hot | failed | failed | failed | failed | | | failed | |"]
    datasheet::read_overdrive [datasheet::read_record $path overdrive] $corners
} -returnCodes error -match glob -result {*overdrive.md line 14: "highest safe input" of ff_hot is "failed", not a number}

test overdrive-aim {an aim cell that is neither met nor short fails} -body {
    set folder [scratch overdrive_aim]
    set path [file join $folder inputs overdrive.md]
    edit_line $path "| ff_hot | -4.00 | 8.50 | M2 (n side) | 1.978 | -11.00 | 7.00 | met | 10 |" \
            [list "| ff_hot | -4.00 | 8.50 | M2 (n side) | 1.978 | -11.00 | 7.00 | short | 10 |"]
    datasheet::read_overdrive [datasheet::read_record $path overdrive] $corners
} -returnCodes error -match glob -result {*overdrive.md line 14: the aim of ff_hot is "short", neither met nor short}

test overdrive-commit {the commit of the run is read with its date} -body {
    set path [makeFile "# Title\n\nGenerated by `make overdrive` on 2026-01-02 from the run at commit 0123456789ab, at tt only.\n" dated_commit.md]
    set record [datasheet::read_record $path overdrive]
    list [dict get $record date] [dict get $record commit]
} -result {2026-01-02 0123456789ab}

test twotone-lowest {the lowest drive of each mode, in either order} -body {
    datasheet::read_twotone [datasheet::read_record [file join $inputs twotone.md] twotone]
} -result {HG {-30 -10.00 -60.00 20.00 2} LG {-30 -13.00 -70.00 22.00 2}}

test mismatch-read {mean, sigma and the worst with its seed, also when it misses} -body {
    set record [datasheet::read_record [file join $inputs mismatch.md] mismatch]
    datasheet::read_mismatch $record {h2.hd2_dbc gain.step_db}
} -result {h2.hd2_dbc {100 -60.00 5.00 -40.00 7} gain.step_db {100 3.000 0.500 5.000 9}}

test phase-change {phase steps wrap into a half turn either way} -body {
    list [datasheet::phase_change -175 170] [datasheet::phase_change 170 -175] [datasheet::phase_change 10 0]
} -result {15.0 -15.0 10.0}

# S-parameter run

test sparam-read {Sdd21, Sdd11 and mu of the inputs} -body {
    set sparam [datasheet::read_sparam [file join $inputs sparam]]
    lassign [datasheet::at_frequency [dict get $sparam hg] 2.45e9] f sdd21 sdd11 mu_dd mu_cc
    lassign [datasheet::at_frequency [dict get $sparam lg] 2.45e9] - lg_sdd21
    list [dict get $sparam corner] [dict get $sparam netlist] [near $sdd21 20 1e-9] [near $sdd11 -20 1e-9] \
            [near $mu_dd 2 1e-9] [near $mu_cc 2 1e-9] [near $lg_sdd21 0 1e-9]
} -result {{tt, test input} configured ok ok ok ok ok}

test sparam-no-carrier {a sweep without a point near 2.45 GHz fails} -body {
    datasheet::at_frequency {{2.3e9 0 0 0 0} {2.6e9 0 0 0 0}} 2.45e9
} -returnCodes error -result {the S-parameter run has no point within 5 MHz of 2.45 GHz}

# The generator as a whole

test whole-run {the inputs give the datasheet and the plot files} -body {
    set folder [scratch whole]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    set text [read_scratch [file join $folder doc datasheet.md]]
    set plot [read_scratch [file join $folder work datasheet.gp]]
    set outputs [lmap {match name} [regexp -all -inline {set output "[^"]*/datasheet_(\w+)\.png"} $plot] {set name}]
    list $status $err [string match "<!-- Generated by*" $text] \
            [table_line $text hg_gain] [table_line $text second_harmonic] \
            [table_line $text "IM3 at -30 dBm a tone, high gain"] \
            [table_line $text "second harmonic at 0 dBm output, 100 samples at tt, sigma 5.00"] \
            [table_line $text "`make twotone`, commit 0123456789ab"] \
            [table_line $text "RF input, available power from the 100 ohm source, high gain"] \
            [table_line $text "highest input with every peak Vds at most 1.98 V, high gain"] \
            [table_line $text "conduction angle of M1 at P1dB, share above 5 % of peak, high gain"] \
            [regexp {ss_hot falls short of it} $text] $outputs
} -result [list 0 {} 1 \
        {| hg_gain | high-gain transducer gain at 2.45 GHz, -20 dBm input | 15.00 (ss_hot) | 20.00 | 25.00 (ff_cold) | dB | at least 8 dB | met | extracted | sign-off |} \
        {| second_harmonic | differential second harmonic at 0 dBm output, every mismatch sample, 30 samples at tt |  | -60.00 (mean) | -40.00 (worst, sample 7) | dBc | at most -30 dBc | met | extracted | sign-off |} \
        {| IM3 at -30 dBm a tone, high gain |  | -60.00 |  | dBc | model | `make twotone`, commit 0123456789ab |} \
        {| second harmonic at 0 dBm output, 100 samples at tt, sigma 5.00 |  | -60.00 (mean) | -40.00 (worst, seed 7) | dBc | schematic | `make mismatch`, commit 0123456789ab |} \
        {| `make twotone`, commit 0123456789ab | recorded in [Two tones, test input](twotone.md) | model fitted at tt |} \
        {| RF input, available power from the 100 ohm source, high gain | -8.00 (ff_cold) | dBm | every device's peak drain-source voltage at most 1.98 V | extracted | `make overdrive`, commit 0123456789ab |} \
        {| highest input with every peak Vds at most 1.98 V, high gain | -8.00 (ff_cold) | above 15.00 | above 15.00 (tt) | dBm | extracted | `make overdrive`, commit 0123456789ab |} \
        {| conduction angle of M1 at P1dB, share above 5 % of peak, high gain | 170.0 (ff_cold_passives_high) | 180.0 | 200.0 (ff_hot) | deg | extracted | `make angle` |} \
        1 {sparam mu amam ampm compression pae angle}]

test whole-data {the plot data hold every point} -body {
    set folder [scratch data]
    run_datasheet {*}[options_of $folder]
    lmap name {sparam compression angle} {
        set lines [split [string trim [read_scratch [file join $folder work datasheet_$name.dat]]] \n]
        llength [lsearch -all -inline -not -regexp $lines {^(#|$)}]
    }
} -result {5 9 7}

test whole-pae-data {the compression data carry the supply current and PAE} -body {
    set folder [scratch pae_data]
    run_datasheet {*}[options_of $folder]
    set lines [split [string trim [read_scratch [file join $folder work datasheet_compression.dat]]] \n]
    set rows [lsearch -all -inline -not -regexp $lines {^(#|$)}]
    list [lrange [lindex $rows 0] 7 8] [lrange [lindex $rows 4] 4 8]
} -result {{10 0.01} {NaN NaN NaN 25 12}}

test whole-missing-overdrive {a missing absolute-maximum record fails} -body {
    set folder [scratch no_overdrive]
    file delete [file join $folder inputs overdrive.md]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status [string match "datasheet: no file at *overdrive.md" $err] \
            [file exists [file join $folder doc datasheet.md]]
} -result {1 1 0}

test whole-missing-record {a missing record fails} -body {
    set folder [scratch no_record]
    file delete [file join $folder inputs twotone.md]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status [string match "datasheet: no file at *twotone.md" $err] \
            [file exists [file join $folder doc datasheet.md]]
} -result {1 1 0}

test whole-missing-row {a row missing from values.csv fails} -body {
    set folder [scratch no_row]
    set path [file join $folder inputs values.csv]
    set lines [split [read_scratch $path] \n]
    write_scratch $path [join [lsearch -all -inline -not -glob $lines "pae,*"] \n]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status $err
} -match glob -result {1 {datasheet: *values.csv lacks pae (no row)}}

test whole-missing-corner {a corner missing from values.csv fails} -body {
    set folder [scratch no_corner]
    set path [file join $folder inputs values.csv]
    edit_line $path "input_match,ff_hot,-21,dB,configured" {}
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status $err
} -match glob -result {1 {datasheet: *values.csv lacks input_match at ff_hot}}

test whole-unknown-row {a row the configuration does not name fails} -body {
    set folder [scratch unknown_row]
    set path [file join $folder inputs values.csv]
    edit_line $path "pae,tt,20,%,configured" [list "pae,tt,20,%,configured" "gain_flat,tt,1,dB,configured"]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status $err
} -match glob -result {1 {datasheet: *values.csv holds row gain_flat, which the configuration does not name}}

test whole-no-sparam {a missing S-parameter table fails} -body {
    set folder [scratch no_sparam]
    file delete [file join $folder inputs sparam spec sparam tt sp_lg.txt]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status $err
} -match glob -result {1 {datasheet: S-parameters of lg: table *sp_lg.txt: no such file}}

test whole-no-layout {a missing layout picture fails} -body {
    set folder [scratch no_layout]
    file delete [file join $folder doc layout.png]
    lassign [run_datasheet {*}[options_of $folder]] status out err
    list $status $err
} -match glob -result {1 {datasheet: no layout picture at *layout.png}}

test whole-no-run {the run must be named} -body {
    set folder [scratch no_run]
    lassign [run_datasheet {*}[lreplace [options_of $folder] 3 3 ""]] status out err
    list $status $err
} -result {1 {datasheet: --run must name the run that wrote values.csv}}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] datasheet_*]
cleanupTests
