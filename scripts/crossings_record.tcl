# Crossings record from the run folders of `make crossings`

source [file join [file dirname [file normalize [info script]]] datasheet_inputs.tcl]

namespace eval crossings {
    # bench, figure and print format, in the record's order
    variable figures {
        gain hg_db %.2f
        gain step_db %.2f
        lin pout_dbm %.2f
        lin vds_max_v %.3f
        sparam mu_dm_hg %.4f
        sparam mu_cm_hg %.4f
        sparam mu_dm_lg %.4f
        sparam mu_cm_lg %.4f
        sparam s11_max_db %.2f
        idle pq_mw %.3f
        idle ipd_ua %.3g
        idle side_p_ma %.3f
        idle side_n_ma %.3f
    }
}

# Reading signoff's files

proc crossings::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Figures of a post.log: "name = number" lines and "#" comments, nothing else
proc crossings::read_post {path} {
    if {![file isfile $path]} {
        error "no post output at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    set number 0
    foreach row [split $text \n] {
        incr number
        set row [string trim $row]
        if {$row eq "" || [string index $row 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $row -> name value] || ![number $value]} {
            error "$path line $number unreadable: $row"
        }
        if {[dict exists $figures $name]} {
            error "$path prints $name twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# Rows of the limits file, figure -> list of {name min max unit stretch}.
# Only [[spec]] tables are read, and every line in one must parse.
proc crossings::read_limits {path} {
    if {![file isfile $path]} {
        error "no limits file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set row {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set rows [add_row $rows $row $path $number]
            set row [expr {$line eq {[[spec]]} ? [dict create name "" unit "" stretch false] : {}}]
            continue
        }
        if {$row eq "" || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"\s*$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(true|false)\s*$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [number $value]} {
            dict set row $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[.*\]\s*$} $line -> key]} {
            dict set row $key list
        } else {
            error "$path line $number unreadable: $line"
        }
    }
    return [add_row $rows $row $path $number]
}

proc crossings::add_row {rows row path number} {
    if {$row eq ""} {
        return $rows
    }
    if {![dict exists $row figure]} {
        error "$path: the \[\[spec\]\] row ending at line $number has no figure"
    }
    dict lappend rows [dict get $row figure] $row
    return $rows
}

# The one limit of a figure: {min max unit stretch rows}, empty bounds where
# there are none. Rows of one figure must agree.
proc crossings::limit_of {limits figure} {
    if {![dict exists $limits $figure]} {
        return [dict create min "" max "" unit "" stretch false rows {}]
    }
    set names {}
    foreach row [dict get $limits $figure] {
        set limit {}
        foreach key {min max unit stretch} {
            dict set limit $key [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
        }
        if {[info exists first] && $limit ne $first} {
            error "the rows of $figure give different limits"
        }
        set first $limit
        lappend names [dict get $row name]
    }
    dict set first rows $names
    return $first
}

proc crossings::limit_text {limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    set unit [dict get $limit unit]
    if {$min ne "" && $max ne ""} {
        set text "$min to $max"
    } elseif {$min ne ""} {
        set text "at least $min"
    } elseif {$max ne ""} {
        set text "at most $max"
    } else {
        return "none"
    }
    if {$unit ne ""} {
        append text " $unit"
    }
    if {[dict get $limit stretch]} {
        append text " (stretch)"
    }
    return $text
}

# "meets", "misses", or "" for a figure with no limit
proc crossings::verdict {value limit} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    if {$min eq "" && $max eq ""} {
        return ""
    }
    if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
        return misses
    }
    return meets
}

# The one run folder of a bench under a crossing's --out folder
proc crossings::run_of {folder crossing bench} {
    set bench_folder [file join $folder $crossing spec $bench]
    set runs [glob -nocomplain -directory $bench_folder -type d *]
    if {[llength $runs] == 0} {
        error "no run of $bench in [file join $folder $crossing]"
    }
    if {[llength $runs] > 1} {
        error "[llength $runs] runs of $bench in [file join $folder $crossing], expected one"
    }
    return [lindex $runs 0]
}

# Corner line and supply of a run's deck. Every .param vdd= in it must be
# the same, and the one asked for where one was.
proc crossings::read_deck {path wanted} {
    if {![file isfile $path]} {
        error "no deck at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {^\* run at ([^\n]+)} $text -> corner]} {
        error "$path has no corner line"
    }
    set values {}
    foreach {match value} [regexp -all -inline -line {^\.param vdd=(\S+)} $text] {
        lappend values $value
    }
    set values [lsort -unique $values]
    if {[llength $values] != 1 || ![number [lindex $values 0]]} {
        error "$path sets vdd to [join $values { and }]"
    }
    set vdd [lindex $values 0]
    if {$wanted ne "" && $vdd != $wanted} {
        error "$path ran at vdd=$vdd, not at the $wanted V asked for"
    }
    return [list $corner $vdd]
}

proc crossings::benches {} {
    variable figures
    set benches {}
    foreach {bench name format} $figures {
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }
    return $benches
}

# A crossing is CORNER@VDD, or CORNER alone at the corner's own supply
proc crossings::split_crossing {crossing} {
    if {[regexp {^(\w+)@(\S+)$} $crossing -> corner vdd]} {
        if {![number $vdd]} {
            error "crossing $crossing: $vdd is not a supply"
        }
        return [list $corner $vdd]
    }
    if {[regexp {^\w+$} $crossing]} {
        return [list $crossing ""]
    }
    error "crossing $crossing is neither CORNER nor CORNER@VDD"
}

# Every figure at every crossing: a dict of crossing -> figure -> value,
# with the decks seen and the reasons for every figure not made
proc crossings::collect {folder crossing_list} {
    variable figures
    set values {}
    set decks {}
    set failures {}
    foreach crossing $crossing_list {
        lassign [split_crossing $crossing] corner vdd
        foreach bench [benches] {
            if {[catch {
                set run [run_of $folder $crossing $bench]
                set deck [read_deck [file join $run run.sp] $vdd]
                set post [read_post [file join $run post.log]]
            } message]} {
                lappend failures $crossing $bench $message
                continue
            }
            dict set decks $crossing $bench $deck
            foreach {figure_bench name format} $figures {
                if {$figure_bench ne $bench} {
                    continue
                }
                if {[dict exists $post $name]} {
                    dict set values $crossing $bench.$name [dict get $post $name]
                } else {
                    lappend failures $crossing $bench "[file join $run post.log] holds no $name"
                }
            }
        }
    }
    return [list $values $decks $failures]
}

proc crossings::main {folder limits_path crossing_list commit} {
    variable figures
    datasheet::check_commit $commit
    set limits [read_limits $limits_path]
    lassign [collect $folder $crossing_list] values decks failures

    # crossings and what their decks ran at
    set setup {}
    foreach crossing $crossing_list {
        lassign [split_crossing $crossing] corner vdd
        set options "--corner $corner"
        if {$vdd ne ""} {
            append options " --at vdd=$vdd"
        }
        set seen {}
        if {[dict exists $decks $crossing]} {
            foreach {bench deck} [dict get $decks $crossing] {
                lappend seen [lindex $deck 0]
            }
        }
        set seen [lsort -unique $seen]
        if {[llength $seen] == 0} {
            set seen [list "no deck read"]
        }
        lappend setup [format "| %s | `%s` | %s |" $crossing $options [join $seen "; "]]
    }

    # one row a figure, one column a crossing
    set header "| figure | limit |"
    set rule "|---|---|"
    foreach crossing $crossing_list {
        append header " $crossing |"
        append rule "---|"
    }
    set table [list $header $rule]
    set misses {}
    foreach {bench name format} $figures {
        set figure $bench.$name
        set limit [limit_of $limits $figure]
        set row "| $figure | [limit_text $limit] |"
        foreach crossing $crossing_list {
            if {![dict exists $values $crossing $figure]} {
                append row " **FAILED** |"
                continue
            }
            set value [dict get $values $crossing $figure]
            set shown [format $format $value]
            if {[verdict $value $limit] eq "misses"} {
                append row " **$shown misses** |"
                lappend misses [format "| %s | %s | %s | %s |" $figure $crossing $shown [limit_text $limit]]
            } else {
                append row " $shown |"
            }
        }
        lappend table $row
    }

    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    puts "# Crossings"
    puts ""
    puts "The locked corners put the supply and the passives at the end that suits"
    puts "each process. Here the shortest bench of every block (gain, lin, sparam and"
    puts "idle) runs once where those ends cross: slow devices at the high supply,"
    puts "fast devices at the low supply, tt at both supply ends, and the passives"
    puts "against the transistors."
    puts ""
    puts "Generated by `make crossings` (scripts/crossings_record.tcl) on $date at commit $commit from"
    puts "one run of `signoff sim signoff/cutsail.toml gain lin sparam idle` a crossing,"
    puts "with the options below, on cutsail_core extracted from its layout and the"
    puts "off-core networks as schematic. The last column is read back from the decks"
    puts "of the run."
    puts ""
    puts "| crossing | options | corner of the run |"
    puts "|---|---|---|"
    puts [join $setup \n]
    puts ""
    puts "## Figures"
    puts ""
    puts "Every figure is held to the specification's limit from the locked limits,"
    puts "even where its row names fewer corners (idle.pq_mw is a tt row and"
    puts "idle.ipd_ua a stretch row at ff_hot). The side currents have no limit."
    puts "FAILED marks a figure that was not made."
    puts ""
    puts [join $table \n]
    puts ""
    puts "## Misses"
    puts ""
    if {[llength $misses] == 0} {
        puts [expr {[llength $failures] ? "Every figure that was made meets its limit." : "Every figure meets its limit at every crossing."}]
    } else {
        puts "[llength $misses] figures miss their limit:"
        puts ""
        puts "| figure | crossing | value | limit |"
        puts "|---|---|---|---|"
        puts [join $misses \n]
    }
    if {[llength $failures] > 0} {
        puts ""
        puts "## Failed runs"
        puts ""
        puts "These runs gave no figure, so the record is incomplete:"
        puts ""
        foreach {crossing bench message} $failures {
            puts "- $bench at $crossing: $message"
        }
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh crossings_record.tcl RUN_FOLDER LIMITS CROSSING... COMMIT"
        exit 1
    }
    if {[catch {crossings::main [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end-1] [lindex $argv end]} status]} {
        puts stderr "crossings_record: $status"
        exit 1
    }
    if {$status != 0} {
        puts stderr "crossings_record: some runs gave no figure"
    }
    exit $status
}
