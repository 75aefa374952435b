source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure table.tcl]

set angle_header "| corner | mode | gain at -20 dBm (dB) | input P1dB (dBm) | output P1dB (dBm) | angle (deg) | peak current (mA) | runs |"

proc angle_record {name rows} {
    return [makeFile [join [concat [list "# Test input" "" $::angle_header "|---|---|---|---|---|---|---|---|"] $rows] \n] $name]
}

# AM-AM record

test amam-1.1 {an angle record without its table is refused} -body {
    set angle [makeFile "# Test input\n\nno table here\n" angle_none.md]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle 0123456789ab] status out err
    list $status $err
} -cleanup {
    removeDirectory amam_empty
} -result {1 {amam record: */angle_none.md holds no table of P1dB by corner}} -match glob

test amam-1.2 {a garbled row of the angle record is refused} -body {
    set angle [angle_record angle_garbled.md {"| tt | HG | 12.57 | x | 7.20 | 240.3 | 14.58 | 3 |"}]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle 0123456789ab] status out err
    list $status [string match "*garbled row*" $err]
} -cleanup {
    removeDirectory amam_empty
} -result {1 1}

# A corner whose model bench left nothing: the record is still written, the
# corner is listed as failed, and the status is 1.
test amam-1.3 {a corner without a fitted model is written down as failed} -body {
    set angle [angle_record angle_good.md {
        "| tt | HG | 12.57 | -4.38 | 7.20 | 240.3 | 14.58 | 3 |"
        "| tt | LG | 9.42 | -0.15 | 8.29 | 217.5 | 17.39 | 3 |"
    }]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle 0123456789ab] status out err
    list $status [regexp {\| tt \| HG \| failed \| failed \| -4.38 \| 7.20 \|} $out] \
            [regexp {Failed:\n\n- tt: no fitted model at } $out]
} -cleanup {
    removeDirectory amam_empty
} -result {1 1 1}

test amam-1.4 {a corner missing from the angle record is written down as failed} -body {
    set angle [angle_record angle_tt.md {
        "| tt | HG | 12.57 | -4.38 | 7.20 | 240.3 | 14.58 | 3 |"
        "| tt | LG | 9.42 | -0.15 | 8.29 | 217.5 | 17.39 | 3 |"
    }]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] ss_hot $angle 0123456789ab] status out err
    list $status [string match "*ss_hot HG: no extracted P1dB in the angle record*" $out]
} -cleanup {
    removeDirectory amam_empty
} -result {1 1}

test amam-1.5 {the record names the commit and corners of its runs} -body {
    set angle [angle_record angle_commit.md {
        "| tt | HG | 12.57 | -4.38 | 7.20 | 240.3 | 14.58 | 3 |"
        "| tt | LG | 9.42 | -0.15 | 8.29 | 217.5 | 17.39 | 3 |"
    }]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle "0123456789ab with local changes"] status out err
    list $status [regexp {\(scripts/amam_record.tcl\) on \d{4}-\d{2}-\d{2} from the runs at commit 0123456789ab with local changes, at tt only\. This is a partial record: ss_cold, ss_hot, ff_cold, ff_hot, ss_hot_passives_low, ff_cold_passives_high were not run\.\n} $out]
} -cleanup {
    removeDirectory amam_empty
} -result {1 1}

test amam-1.6 {a missing or garbled commit writes nothing} -body {
    set angle [angle_record angle_commit.md {}]
    set folder [makeDirectory amam_empty]
    list [run_record amam_record.tcl $folder tt $angle] \
            [run_record amam_record.tcl $folder tt $angle 0123456789ab-dirty] \
            [run_record amam_record.tcl $folder tt $angle "with local changes"]
} -cleanup {
    removeDirectory amam_empty
} -result [list {2 {} {usage: tclsh amam_record.tcl FOLDER CORNERS ANGLE_RECORD COMMIT}} \
        {1 {} {amam record: the run must be named by its commit, got "0123456789ab-dirty"}} \
        {1 {} {amam record: the run must be named by its commit, got "with local changes"}}]

# Compression and two-tone records

test compression-1.1 {no fitted model at tt is refused} -body {
    lassign [run_record compression_record.tcl [makeDirectory compression_empty] -30,-29 0123456789ab] status out err
    list $status [string match "compression record: no fitted model at *" $err]
} -cleanup {
    removeDirectory compression_empty
} -result {1 1}

# A sweep of two drives: the circuit at 11.7 dB and 12 mA from 1.8 V at
# -20 dBm, at 8 dB and 20 mA at 0 dBm. At -20 dBm the output is 0.14791 mW
# for 0.01 mW in, so the PAE is 0.13791 / 21.6 = 0.638 %; at 0 dBm it is
# (6.3096 - 1) / 36 = 14.749 %, which resampling reads about 0.2 % low, as
# it does both powers. The supply current carries a ripple at
# twice the carrier that the mean over whole periods sheds. The model fits
# no further than -10 dBm, so 0 dBm is past its fit.
set pi [expr {acos(-1.0)}]
set w [expr {2 * $pi * 2.45e9}]
set grid [uneven_grid 12e-9 6.4e-12]

proc sweep_run {folder dbm gain_db current} {
    set emf [expr {sqrt(0.2 * pow(10, $dbm / 10.0))}]
    set out [expr {$emf * pow(10, $gain_db / 20.0) / 2}]
    set columns [list \
            v(inp) "$emf * cos(\$::w * \$t)" \
            v(inn) "-$emf * cos(\$::w * \$t)" \
            i(vinp) 0.0 \
            i(vinn) 0.0 \
            v(outp) "$out * cos(\$::w * \$t + 0.5)" \
            v(outn) "-$out * cos(\$::w * \$t + 0.5)" \
            v(supply) 1.8 \
            i(vsupply) "-$current - 0.003 * cos(2 * \$::w * \$t)"]
    set run [file join $folder sweep spec compression tt_pin_dbm_$dbm]
    foreach mode {hg lg} {
        write_run compression_$mode.txt [run_table $::grid $columns] $run
    }
}

proc compression_case {name} {
    set folder [makeDirectory $name]
    set model [file join $folder model spec model tt]
    file mkdir $model
    set channel [open [file join $model envelope.model] w]
    puts $channel ".model envelope cutsail\n+ vdd=1.8\n+ hg_a0=1.45 lg_a0=1.1"
    close $channel
    set channel [open [file join $model fit_drives.txt] w]
    puts $channel "hg -30.000 -10.000\nlg -30.000 -10.000"
    close $channel
    sweep_run $folder -20 11.7 0.012
    sweep_run $folder 0 8.0 0.020
    return $folder
}

proc sweep_row {text mode dbm} {
    foreach line [split $text \n] {
        if {[string match "| $mode | $dbm |*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    return "no row for $mode at $dbm"
}

test compression-2.1 {supply current and PAE at each drive, beside the model} -body {
    set folder [compression_case compression_case]
    lassign [run_record compression_record.tcl $folder -20,0 0123456789ab] status out err
    set low [sweep_row $out HG -20.0]
    set high [sweep_row $out LG 0.0]
    list $status [lindex $low 5] [near [lindex $low 6] 0.638 0.01] [near [lindex $low 7] -7.406 0.03] \
            [lindex $high 5] [near [lindex $high 6] 14.749 0.05] [lrange $high 7 9] \
            [expr {[string first "| extracted phase (deg) | supply current (mA) | PAE (%) | model output (dBm) |" $out] >= 0}] \
            [regexp {at commit 0123456789ab, at tt only} $out]
} -cleanup {
    removeDirectory compression_case
} -result {0 12.000 ok ok 20.000 ok {{past the fit} {} {}} 1 1}

test compression-2.2 {a sweep run without the supply is written as failed} -body {
    set folder [compression_case compression_no_supply]
    set path [file join $folder sweep spec compression tt_pin_dbm_0 compression_hg.txt]
    write_run compression_hg.txt [dict remove [table::read $path] i(vsupply)] [file dirname $path]
    lassign [run_record compression_record.tcl $folder -20,0 0123456789ab] status out err
    list $status [lrange [sweep_row $out HG 0.0] 2 6] [string match {*extracted HG at 0 dBm: no column "i(vsupply)"*} $out]
} -cleanup {
    removeDirectory compression_no_supply
} -result {1 {failed failed failed failed failed} 1}

test compression-2.3 {a run without a commit writes nothing} -body {
    run_record compression_record.tcl [makeDirectory compression_commit] -20 ""
} -cleanup {
    removeDirectory compression_commit
} -result {1 {} {compression record: the run must be named by its commit, got ""}}

test twotone-1.1 {no fitted model at tt is refused} -body {
    lassign [run_record twotone_record.tcl [makeDirectory twotone_empty] 0123456789ab] status out err
    list $status [string match "twotone record: no fitted model at *" $err]
} -cleanup {
    removeDirectory twotone_empty
} -result {1 1}

test twotone-1.2 {a missing or garbled commit writes nothing} -body {
    set folder [makeDirectory twotone_empty]
    list [run_record twotone_record.tcl $folder] [run_record twotone_record.tcl $folder ""] \
            [run_record twotone_record.tcl $folder 0123456789ab0123456789ab0123456789ab01234567]
} -cleanup {
    removeDirectory twotone_empty
} -result [list {2 {} {usage: tclsh twotone_record.tcl FOLDER COMMIT}} \
        {1 {} {twotone record: the run must be named by its commit, got ""}} \
        {1 {} {twotone record: the run must be named by its commit, got "0123456789ab0123456789ab0123456789ab01234567"}}]

# compression_case's stand-in model, whose IM3 sits at the numerical floor,
# so only the sentence and the row count are checked
test twotone-1.3 {the record names the commit of its run} -body {
    set folder [makeDirectory twotone_commit]
    set model [file join $folder spec model tt]
    file mkdir $model
    set channel [open [file join $model envelope.model] w]
    puts $channel ".model envelope cutsail\n+ vdd=1.8\n+ hg_a0=1.45 lg_a0=1.1"
    close $channel
    set channel [open [file join $model fit_drives.txt] w]
    puts $channel "hg -30.000 -10.000\nlg -30.000 -10.000"
    close $channel
    lassign [run_record twotone_record.tcl $folder 0123456789ab] status out err
    list $status [regexp {\(scripts/twotone_record.tcl\) on \d{4}-\d{2}-\d{2} at commit 0123456789ab,\n} $out] \
            [llength [regexp -all -inline -line {^\| [HL]G \| -?\d+ \|} $out]]
} -cleanup {
    removeDirectory twotone_commit
} -result {0 1 10}

test usage-1.1 {each record refuses a wrong argument count} -body {
    list [lindex [run_record amam_record.tcl a b] 0] [lindex [run_record compression_record.tcl a b] 0] \
            [lindex [run_record twotone_record.tcl] 0]
} -result {2 2 2}

cleanupTests
