# Mismatch record from the run folder of `make mismatch`

# post.log, deck and limits readers
source [file join [file dirname [file normalize [info script]]] crossings_record.tcl]

namespace eval mismatch {
    # bench, figure and print format, in the record's order
    variable figures {
        h2 hd2_dbc %.2f
        gain hg_db %.3f
        gain step_db %.3f
    }
}

# Statistics

# Mean and sample standard deviation (n - 1), which needs two values
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, at least two are needed for a sigma"
    }
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach x $values {
        set squares [expr {$squares + ($x - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] count $count]
}

# How far a value is inside its limit, negative outside it. With both
# bounds it is the nearer one that counts.
proc mismatch::margin {value limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    if {$min eq "" && $max eq ""} {
        error "no limit to find a worst value against"
    }
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst of {sample value ...}: the one with the least margin, the first such
# on a tie. Returns {sample value}.
proc mismatch::worst {samples limit} {
    if {[llength $samples] == 0} {
        error "no values to find a worst among"
    }
    foreach {sample value} $samples {
        set margin [margin $value $limit]
        if {![info exists least] || $margin < $least} {
            set least $margin
            set worst [list $sample $value]
        }
    }
    return $worst
}

proc mismatch::misses {samples limit} {
    set count 0
    foreach {sample value} $samples {
        if {[crossings::verdict $value $limit] eq "misses"} {
            incr count
        }
    }
    return $count
}

# Reading the runs

# A sample's run must have the PDK's mismatch switched on and its own seed
proc mismatch::check_deck {path sample} {
    if {![file isfile $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set switches [lsort -unique [regexp -all -inline -line {^\.param MC_MM_SWITCH=\S+} $text]]
    if {$switches ne {{.param MC_MM_SWITCH=1}}} {
        error "$path does not switch the PDK's mismatch on"
    }
    if {![regexp -line {^\.option seed=(\d+)} $text -> seed] || $seed != $sample} {
        error "$path is not seeded with $sample"
    }
}

# Values of every figure over samples 1 to count: a dict of bench.figure ->
# {sample value ...}, with the reason for every sample that gave none
proc mismatch::collect {folder count} {
    variable figures
    set values {}
    set failures {}
    foreach bench [lsort -unique [lmap {bench name format} $figures {set bench}]] {
        for {set sample 1} {$sample <= $count} {incr sample} {
            set run [file join $folder spec $bench tt_sample_$sample]
            if {[catch {
                if {![file isdirectory $run]} {
                    error "no run folder $run"
                }
                check_deck [file join $run run.sp] $sample
                set post [crossings::read_post [file join $run post.log]]
                foreach {figure_bench name format} $figures {
                    if {$figure_bench eq $bench && ![dict exists $post $name]} {
                        error "[file join $run post.log] holds no $name"
                    }
                }
            } message]} {
                lappend failures $message
                continue
            }
            foreach {figure_bench name format} $figures {
                if {$figure_bench eq $bench} {
                    dict lappend values $bench.$name $sample [dict get $post $name]
                }
            }
        }
    }
    return [list $values $failures]
}

proc mismatch::main {folder count limits_path commit} {
    variable figures
    datasheet::check_commit $commit
    if {![string is integer -strict $count] || $count < 2} {
        error "the sample count must be a whole number of at least 2, got \"$count\""
    }
    if {![file isdirectory [file join $folder spec]]} {
        error "no run folder at [file join $folder spec]"
    }
    set limits [crossings::read_limits $limits_path]
    lassign [collect $folder $count] values failures

    set table {}
    foreach {bench name format} $figures {
        set figure $bench.$name
        set limit [crossings::limit_of $limits $figure]
        if {![dict exists $values $figure]} {
            lappend table [format "| %s | 0 | **FAILED** | **FAILED** | **FAILED** | %s | |" \
                    $figure [crossings::limit_text $limit]]
            continue
        }
        set samples [dict get $values $figure]
        set stats [statistics [dict values $samples]]
        lassign [worst $samples $limit] sample value
        set missed [misses $samples $limit]
        set shown [format $format $value]
        if {$missed > 0} {
            set shown "**$shown misses**"
        }
        lappend table [format "| %s | %d | $format | $format | %s (seed %d) | %s | %d |" \
                $figure [dict get $stats count] [dict get $stats mean] [dict get $stats sigma] \
                $shown $sample [crossings::limit_text $limit] $missed]
    }

    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    puts "# Mismatch at tt"
    puts ""
    puts "The pair cancels even orders only as far as its two sides match, and the"
    puts "gain and the mode step move with the mismatch between the replica and the"
    puts "pair. Here the h2 and gain benches run at tt over $count mismatch samples."
    puts ""
    puts "Generated by `make mismatch` (scripts/mismatch_record.tcl) on $date from the"
    puts "run of `signoff sim signoff/cutsail.toml h2 gain --schematic --corner tt --samples $count` at commit $commit,"
    puts "schematic netlist. Each sample is one run with the PDK's mismatch switched"
    puts "on (MC_MM_SWITCH=1) and its own fixed seed, the sample's number, so the same"
    puts "command gives the same record. The first 30 are the samples of the"
    puts "second_harmonic row. signoff gives the gain bench the same samples when it"
    puts "is named beside h2, although no sampled row reads it. Every deck is checked"
    puts "for the switch and its seed."
    puts ""
    puts "Sigma is the sample standard deviation. The worst sample is the one with"
    puts "the least margin to the specification's limit, or to the nearer bound of"
    puts "the mode step."
    puts ""
    puts "| figure | samples | mean | sigma | worst | limit | samples that miss |"
    puts "|---|---|---|---|---|---|---|"
    puts [join $table \n]
    if {[llength $failures] > 0} {
        puts ""
        puts "## Failed runs"
        puts ""
        puts "[llength $failures] runs gave no figure, so the statistics above are incomplete:"
        puts ""
        foreach message $failures {
            puts "- $message"
        }
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh mismatch_record.tcl RUN_FOLDER SAMPLES LIMITS COMMIT"
        exit 1
    }
    if {[catch {mismatch::main {*}$argv} status]} {
        puts stderr "mismatch_record: $status"
        exit 1
    }
    if {$status != 0} {
        puts stderr "mismatch_record: some runs gave no figure"
    }
    exit $status
}
