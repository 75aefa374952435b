# Absolute maximum input record from the run folders of `make overdrive`

set here [file dirname [file normalize [info script]]]
source [file join $here crossings_record.tcl]
source [file join $here datasheet_inputs.tcl]
source [file join [file dirname $here] measure figures.tcl]

namespace eval overdrive {
    variable root [file dirname $here]
    variable aim_db 3.0
    variable header "| corner | highest safe input (dBm) | output there (dBm) | worst device | its peak Vds (V) | high-gain input P1dB (dBm) | past P1dB (dB) | 3 dB aim | runs |"
    variable over_header "| corner | first drive over (dBm) | device | peak Vds (V) | drain (V) | source (V) | vdd (V) |"
}

# Reading the runs

# The figures of one corner's post.log, with the devices it names and the
# corner's supply from the deck
proc overdrive::read_corner {folder corner} {
    set run [file join $folder spec overdrive $corner]
    set figures [crossings::read_post [file join $run post.log]]
    foreach name {pin_max_dbm pout_max_dbm vds_max_v drain_v source_v above_ceiling runs gain_db} {
        if {![dict exists $figures $name]} {
            error "[file join $run post.log] holds no $name"
        }
    }

    set channel [open [file join $run post.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^# worst device at the highest safe drive: (\w+)$} $text -> device]} {
        error "[file join $run post.log] names no worst device"
    }
    dict set figures device $device
    if {![dict get $figures above_ceiling]} {
        foreach name {bracket_db over_pin_dbm over_vds_v over_drain_v over_source_v} {
            if {![dict exists $figures $name]} {
                error "[file join $run post.log] holds no $name"
            }
        }
        if {![regexp -line {^# worst device past the limit: (\w+)$} $text -> over_device]} {
            error "[file join $run post.log] names no device past the limit"
        }
        dict set figures over_device $over_device
    }

    lassign [crossings::read_deck [file join $run run.sp] ""] - vdd
    dict set figures vdd $vdd
    return $figures
}

# corner -> high-gain input P1dB, from the angle record's table. A corner
# missing there is missing here, and fails only its own row.
proc overdrive::read_p1db {record} {
    set path [dict get $record path]
    set result {}
    foreach item [datasheet::table $record $datasheet::angle_header] {
        lassign $item line row
        if {[datasheet::mode_of $path $line [lindex $row 1]] ne "HG"} {
            continue
        }
        set corner [lindex $row 0]
        if {[dict exists $result $corner]} {
            error "$path line $line: $corner HG is given twice"
        }
        dict set result $corner [lindex [datasheet::numbers $path $line $row $datasheet::angle_header 3] 0]
    }
    return $result
}

# Writing

proc overdrive::device_name {device} {
    if {[regexp {^m([12])([pn])$} $device -> number side]} {
        return "M$number ($side side)"
    }
    return $device
}

# Why a corner falls short, from the first run over the limit, and what
# would raise it
proc overdrive::shortfall {corner figures p1db} {
    variable aim_db
    set margin [expr {[dict get $figures pin_max_dbm] - $p1db}]
    set device [dict get $figures over_device]
    set name [device_name $device]
    set drain [dict get $figures over_drain_v]
    set vdd [dict get $figures vdd]
    set text [format "At %s the highest safe input, %.2f dBm, is %.2f dB past P1dB, %.2f dB short of the aim." \
            $corner [dict get $figures pin_max_dbm] $margin [expr {$aim_db - $margin}]]
    append text [format " At %.2f dBm the limit is passed by %s, whose Vds peaks at %.3f V with its drain at %.2f V" \
            [dict get $figures over_pin_dbm] $name [dict get $figures over_vds_v] $drain]
    if {$drain > $vdd} {
        append text [format ", above the %.2f V supply," $vdd]
    }
    append text [format " while its source sits at %.2f V." [dict get $figures over_source_v]]
    switch -glob -- $device {
        m2? {
            append text " The drain swings above the supply on the feed coil, and the cascode's source cannot follow it,"
            append text " because it rises no higher than the cascode gate less a threshold."
            append text " A higher cascode gate than 0.84 vdd would lift that source and move part of the stress onto M1,"
            append text " and a smaller drain swing at that drive (a lower load at the drains, or more drop across the"
            append text " center-tap resistor) would lower the drain's peak, both at some cost in headroom at the linearity drive."
        }
        m1? {
            append text " M1's drain is the cascode's source, which rises toward the cascode gate less a threshold while M1 is off."
            append text " A lower cascode gate would hold it down, at some cost in M1's headroom at the linearity drive."
        }
        default {
            append text " The RF swing is not expected to stress this device, so its run should be read before anything is changed."
        }
    }
    return $text
}

proc overdrive::main {folder corners angle_path commit} {
    variable aim_db
    variable header
    variable over_header
    variable root
    set corners [split $corners ,]
    set scope [datasheet::run_scope $commit $corners [file join $root signoff cutsail.toml]]
    set angle [datasheet::read_record $angle_path angle]
    set p1db [read_p1db $angle]

    set rows {}
    set over_rows {}
    set short {}
    set wide {}
    set failures {}
    foreach corner $corners {
        if {[catch {read_corner $folder $corner} figures]} {
            lappend failures "$corner: $figures"
            lappend rows "| $corner | failed | failed | failed | failed | | | failed | |"
            continue
        }
        set above [dict get $figures above_ceiling]
        set pin [dict get $figures pin_max_dbm]
        set shown [format %.2f $pin]
        if {$above} {
            set shown [format "above %g" $pin]
        }
        set cells [list $corner $shown [format %.2f [dict get $figures pout_max_dbm]] \
                [device_name [dict get $figures device]] [format %.3f [dict get $figures vds_max_v]]]
        if {![dict exists $p1db $corner]} {
            lappend failures "$corner: the angle record gives no high-gain P1dB"
            lappend cells failed failed failed
        } else {
            set margin [expr {$pin - [dict get $p1db $corner]}]
            lappend cells [format %.2f [dict get $p1db $corner]] [expr {$above ? "over " : ""}][format %.2f $margin]
            if {$margin >= $aim_db} {
                lappend cells met
            } else {
                lappend cells [format "**short by %.2f dB**" [expr {$aim_db - $margin}]]
                lappend short [shortfall $corner $figures [dict get $p1db $corner]]
            }
        }
        lappend cells [dict get $figures runs]
        lappend rows "| [join $cells { | }] |"

        if {!$above} {
            lappend over_rows [format "| %s | %.2f | %s | %.3f | %.2f | %.2f | %s |" $corner [dict get $figures over_pin_dbm] \
                    [device_name [dict get $figures over_device]] [dict get $figures over_vds_v] \
                    [dict get $figures over_drain_v] [dict get $figures over_source_v] [dict get $figures vdd]]
            if {[dict get $figures bracket_db] >= $figures::stress_bracket_db} {
                lappend wide [format "%s (%.2f dB after %d runs)" $corner [dict get $figures bracket_db] [dict get $figures runs]]
            }
        }
    }

    set angle_run "`make angle`"
    foreach key {date commit} prefix {", " ", commit "} {
        if {[dict get $angle $key] ne ""} {
            append angle_run $prefix [dict get $angle $key]
        }
    }

    # P1dB from another circuit than the one run here
    set stale ""
    set run_commit [lindex $commit 0]
    if {[dict get $angle commit] eq ""} {
        set stale " That record names no commit, so its P1dB may belong to an earlier circuit than the one run here."
    } elseif {[dict get $angle commit] ne $run_commit} {
        set stale " That record is from commit [dict get $angle commit], so its P1dB may belong to another circuit than the one run here."
    }

    set lines {}
    lappend lines "# Absolute maximum input" ""
    lappend lines [format "An OFDM envelope peaks well above its average drive, so Cutsail's RF input needs a rating\
            beyond the linearity drive. We give it as the highest available input power, in high gain, at\
            which every device of cutsail_core keeps its peak drain-source voltage at or under %.2f V, the\
            specification's stress limit. The aim is for that input to lie at least %g dB past each corner's\
            high-gain input P1dB." $figures::stress_limit $aim_db] ""
    lappend lines "Generated by `make overdrive` (scripts/overdrive_record.tcl) on\
            [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the run of\
            `signoff sim signoff/cutsail.toml overdrive` $scope" ""
    lappend lines [format "cutsail_core and outnet are extracted from their layouts and the coils are lumped. At each\
            corner the bench reads the gain at -20 dBm and starts at 4 dBm less that gain, the linearity\
            drive. It steps the input up %g dB a run until some device passes %.2f V, or until %g dBm, and\
            then halves the bracket until it is under %g dB, in at most 16 runs of 80 ns. A corner still\
            under the limit at %g dBm is given as above it. The peak is taken over the whole run, start-up\
            included, for every device in benches/core_devices.txt, as in lin. The P1dB comes from the\
            conduction-angle record (%s).%s" $figures::stress_step_db $figures::stress_limit \
            $figures::stress_ceiling_dbm $figures::stress_bracket_db $figures::stress_ceiling_dbm $angle_run $stale] ""
    lappend lines $header "|---|---|---|---|---|---|---|---|---|" {*}$rows ""
    if {[llength $over_rows] > 0} {
        lappend lines "Where a bracket was found, the first drive over the limit:" ""
        lappend lines $over_header "|---|---|---|---|---|---|---|" {*}$over_rows ""
    }
    if {[llength $wide] > 0} {
        lappend lines "The search ran out of runs before its bracket was under $figures::stress_bracket_db dB at\
                [join $wide {, }], so the safe input there may be set low by up to that much." ""
    }
    if {[llength $short] == 0} {
        if {[llength $failures] == 0} {
            lappend lines "Every corner run is at least [format %g $aim_db] dB past its P1dB."
        } else {
            lappend lines "Every corner that gave its figures is at least [format %g $aim_db] dB past its P1dB."
        }
    } else {
        lappend lines "## Short of the aim" ""
        foreach text $short {
            lappend lines $text ""
        }
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $failures] > 0} {
        lappend lines "" "## Failed runs" ""
        lappend lines {*}[lmap failure $failures {string cat "- " $failure}]
    }
    puts [join $lines \n]
    return [llength $failures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh overdrive_record.tcl RUN_FOLDER CORNERS ANGLE_RECORD COMMIT"
        exit 2
    }
    if {[catch {overdrive::main {*}$argv} failures]} {
        puts stderr "overdrive record: $failures"
        exit 1
    }
    if {$failures > 0} {
        puts stderr "overdrive record: some corners gave no figure"
    }
    exit [expr {$failures ? 1 : 0}]
}
