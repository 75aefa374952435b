# Readers for the datasheet: configuration, signoff's figures, records and the S-parameter run

source [file join [file dirname [file dirname [file normalize [info script]]]] measure mixed.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc datasheet::read_text {path} {
    if {![file isfile $path]} {
        error "no file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc datasheet::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Configuration

# Corners and [[spec]] rows of a signoff configuration and the files it
# includes, the included ones first. Only the top-level include and the
# [[corner]] and [[spec]] tables are read, and every line in those must parse.
# Includes are relative to the project's root, as for signoff.
proc datasheet::read_config {path} {
    set corners {}
    set specs {}
    foreach {kind table file line} [config_tables $path {}] {
        if {$kind eq "corner"} {
            if {![dict exists $table name]} {
                error "$file line $line: a \[\[corner\]\] without a name"
            }
            set name [dict get $table name]
            if {[dict exists $corners $name]} {
                error "$file line $line: corner $name is given twice"
            }
            dict set corners $name $table
        } else {
            foreach key {name figure} {
                if {![dict exists $table $key]} {
                    error "$file line $line: a \[\[spec\]\] without a $key"
                }
            }
            set name [dict get $table name]
            if {[dict exists $specs $name]} {
                error "$file line $line: row $name is given twice"
            }
            dict set specs $name $table
        }
    }
    if {![dict exists $corners tt]} {
        error "the configuration has no tt corner"
    }
    foreach corner [dict keys $corners] {
        foreach key {process vdd temp} {
            if {![dict exists $corners $corner $key]} {
                error "corner $corner has no $key"
            }
        }
    }
    if {[dict size $specs] == 0} {
        error "the configuration has no \[\[spec\]\] rows"
    }
    return [dict create corners $corners specs $specs]
}

# {kind table file line ...} of a file, after those of its includes
proc datasheet::config_tables {path seen} {
    variable root
    if {[file normalize $path] in $seen} {
        error "$path includes itself"
    }
    lappend seen [file normalize $path]
    lassign [read_tables $path] includes tables
    set result {}
    foreach include $includes {
        lappend result {*}[config_tables [file join $root $include] $seen]
    }
    foreach {kind table line} $tables {
        lappend result $kind $table $path $line
    }
    return $result
}

# Returns {includes {kind table line ...}}
proc datasheet::read_tables {path} {
    set includes {}
    set tables {}
    set kind top
    set table {}
    set start 0
    set quoted 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]

        # multi-line strings of the tables not read here
        if {$quoted} {
            if {[regexp -all {"""} $line] % 2 == 1} {
                set quoted 0
            }
            continue
        }
        if {[regexp -all {"""} $line] % 2 == 1} {
            if {$kind in {corner spec}} {
                error "$path line $number: a multi-line string in a \[\[$kind\]\] table"
            }
            set quoted 1
            continue
        }

        if {[string index $line 0] eq "\["} {
            if {$kind in {corner spec}} {
                lappend tables $kind $table $start
            }
            set kind other
            regexp {^\[\[(corner|spec)\]\]$} $line -> kind
            set table {}
            set start $number
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$kind eq "top"} {
            if {[regexp {^include\s*=\s*"([^"]*)"$} $line -> include]} {
                lappend includes $include
            }
            continue
        }
        if {$kind eq "other"} {
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]} {
            dict set table $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(true|false)$} $line -> key value]} {
            dict set table $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> key value] && [number $value]} {
            dict set table $key $value
        } elseif {[regexp {^(\w+)\s*=\s*\[(.*)\]$} $line -> key items]} {
            set values {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {![regexp {^"([^"]*)"$} $item -> value]} {
                    error "$path line $number unreadable: $line"
                }
                lappend values $value
            }
            dict set table $key $values
        } elseif {[regexp {^(\w+)\s*=\s*(\{.*\})$} $line -> key value]} {
            dict set table $key $value
        } else {
            error "$path line $number unreadable: $line"
        }
    }
    if {$kind in {corner spec}} {
        lappend tables $kind $table $start
    }
    return [list $includes $tables]
}

# signoff's values.csv

# Fields of one CSV line; a field may be quoted, with "" for a quote
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line $i+1] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "an unclosed quote"
    }
    lappend fields $field
    return $fields
}

# A dict of row -> where -> {value unit netlist}
proc datasheet::read_values {path} {
    set text [read_text $path]
    set values {}
    set header ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {csv_fields $line} fields]} {
            error "$path line $number: $fields"
        }
        if {$header eq ""} {
            set header $fields
            if {$header ne {row where value unit netlist}} {
                error "$path line $number: the header is \"$line\", not \"row,where,value,unit,netlist\""
            }
            continue
        }
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields where the header has 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "$path line $number: no row or no corner"
        }
        if {![number $value]} {
            error "$path line $number: $row at $where is \"$value\", not a number"
        }
        if {[dict exists $values $row $where]} {
            error "$path line $number: $row at $where is given twice"
        }
        dict set values $row $where [list $value $unit $netlist]
    }
    if {$header eq ""} {
        error "$path is empty"
    }
    if {[dict size $values] == 0} {
        error "$path holds a header and no figures"
    }
    return $values
}

# Records in doc/

# The record's title, and the make target and date of the run that wrote it.
# A record that names other make targets but not its own is the wrong one.
proc datasheet::read_record {path target} {
    set text [read_text $path]
    set lines [split $text \n]
    if {![regexp {^# (\S.*)$} [lindex $lines 0] -> title]} {
        error "$path does not begin with a title line"
    }

    # paragraphs above the first table
    set paragraphs {}
    set paragraph {}
    foreach line [lrange $lines 1 end] {
        if {[string index [string trim $line] 0] eq "|"} {
            break
        }
        if {[string trim $line] eq ""} {
            if {$paragraph ne ""} {
                lappend paragraphs [join $paragraph " "]
            }
            set paragraph {}
        } else {
            lappend paragraph [string trim $line]
        }
    }
    if {$paragraph ne ""} {
        lappend paragraphs [join $paragraph " "]
    }

    set named {}
    set date ""
    set commit ""
    foreach paragraph $paragraphs {
        foreach {match name} [regexp -all -inline {`make (\w[\w-]*)`} $paragraph] {
            lappend named $name
        }
        if {$date eq "" && [string first "`make $target`" $paragraph] >= 0} {
            regexp {\m(\d{4}-\d{2}-\d{2})\M} $paragraph -> date
            regexp {\mcommit ([0-9a-f]{7,40})\M} $paragraph -> commit
        }
    }
    if {[llength $named] > 0 && $target ni $named} {
        error "$path was written by `make [lindex $named 0]`, not by `make $target`"
    }
    return [dict create path $path title $title target $target date $date commit $commit text $text]
}

# The commit a record's run was made at, as the Makefile's COMMIT gives it
proc datasheet::check_commit {commit} {
    if {![regexp {^[0-9a-f]{7,40}( with local changes)?$} $commit]} {
        error "the run must be named by its commit, got \"$commit\""
    }
}

# The sentence of a record that names its run: the commit and the corners.
# Corners short of the configuration's make a partial record, which says so.
proc datasheet::run_scope {commit corners config_path} {
    check_commit $commit
    set all [dict keys [dict get [read_config $config_path] corners]]
    foreach corner $corners {
        if {$corner ni $all} {
            error "$corner is not a corner of $config_path"
        }
    }
    set missing [lmap corner $all {expr {$corner in $corners ? [continue] : $corner}}]
    if {[llength $missing] == 0} {
        return "at commit $commit, at every corner of the configuration ([join $corners {, }])."
    }
    return "at commit $commit, at [join $corners {, }] only. This is a partial record: [join $missing {, }] [expr {[llength $missing] == 1 ? {was} : {were}}] not run."
}

# Rows of the table under a header row, each {line cells}. The header must
# match exactly, once, and be followed by its rule.
proc datasheet::table {record header} {
    set path [dict get $record path]
    set lines [split [dict get $record text] \n]
    set found [lsearch -all -exact [lmap line $lines {string trim $line}] $header]
    if {[llength $found] == 0} {
        error "$path has no table with the header \"$header\""
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] tables with the header \"$header\""
    }
    set at [lindex $found 0]
    set width [llength [cells $header]]
    set rule [string trim [lindex $lines $at+1]]
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} $rule] || [llength [cells $rule]] != $width} {
        error "$path line [expr {$at + 2}]: no rule of $width columns under the header"
    }

    set rows {}
    for {set i [expr {$at + 2}]} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {[string index $line 0] ne "|"} {
            break
        }
        set row [cells $line]
        if {[string index $line end] ne "|" || [llength $row] != $width} {
            error "$path line [expr {$i + 1}]: [llength $row] cells where the header has $width"
        }
        lappend rows [list [expr {$i + 1}] $row]
    }
    if {[llength $rows] == 0} {
        error "$path: the table \"$header\" has no rows"
    }
    return $rows
}

proc datasheet::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] eq "|"} {
        set line [string range $line 1 end]
    }
    if {[string index $line end] eq "|"} {
        set line [string range $line 0 end-1]
    }
    return [lmap cell [split $line |] {string trim $cell}]
}

# The cells of a row from the given column on, as numbers
proc datasheet::numbers {path line row header first} {
    set names [cells $header]
    set result {}
    for {set i $first} {$i < [llength $row]} {incr i} {
        set cell [lindex $row $i]
        if {![number $cell]} {
            error "$path line $line: \"[lindex $names $i]\" is \"$cell\", not a number"
        }
        lappend result $cell
    }
    return $result
}

# Mode cells are HG or LG
proc datasheet::mode_of {path line cell} {
    if {$cell ni {HG LG}} {
        error "$path line $line: mode \"$cell\" is neither HG nor LG"
    }
    return $cell
}

# A dict corner -> mode -> numbers, for a table of one row per corner and
# mode that must hold every corner in both modes
proc datasheet::corner_table {record header corners} {
    set path [dict get $record path]
    set result {}
    foreach item [table $record $header] {
        lassign $item line row
        set corner [lindex $row 0]
        if {$corner ni $corners} {
            error "$path line $line: \"$corner\" is not a corner of the configuration"
        }
        set mode [mode_of $path $line [lindex $row 1]]
        if {[dict exists $result $corner $mode]} {
            error "$path line $line: $corner $mode is given twice"
        }
        dict set result $corner $mode [numbers $path $line $row $header 2]
    }
    set missing {}
    foreach corner $corners {
        foreach mode {HG LG} {
            if {![dict exists $result $corner $mode]} {
                lappend missing "$corner $mode"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "$path has no row for [join $missing {, }]"
    }
    return $result
}

# The records

namespace eval datasheet {
    variable angle_header {| corner | mode | gain at -20 dBm (dB) | input P1dB (dBm) | output P1dB (dBm) | angle (deg) | peak current (mA) | runs |}
    variable curve_header {| mode | drive (dBm) | extracted output (dBm) | extracted gain (dB) | extracted phase (deg) | supply current (mA) | PAE (%) | model output (dBm) | model gain (dB) | model phase (deg) |}
    variable definitions_header {| corner | mode | above 1 % of peak (deg) | above 5 % of peak (deg) | clipped sinusoid of equal I1/I0 (deg) | drive angle 2 acos(-Vov/A) (deg) | fundamental I1 (mA) | DC I0 (mA) | Vth (V) | Vov (V) | gate amplitude A (V) |}
    variable overdrive_header {| corner | highest safe input (dBm) | output there (dBm) | worst device | its peak Vds (V) | high-gain input P1dB (dBm) | past P1dB (dB) | 3 dB aim | runs |}
    variable p1db_header {| mode | extracted input P1dB (dBm) | extracted output P1dB (dBm) | model input P1dB (dBm) | model output P1dB (dBm) |}
    variable amam_header {| corner | mode | model input P1dB (dBm) | model output P1dB (dBm) | extracted input P1dB (dBm) | extracted output P1dB (dBm) |}
    variable twotone_header {| mode | drive per tone (dBm) | output per tone (dBm) | IM3 (dBc) | OIP3 (dBm) |}
    variable mismatch_header {| figure | samples | mean | sigma | worst | limit | samples that miss |}
}

# corner -> mode -> {gain pin_p1db pout_p1db angle peak runs}
proc datasheet::read_angle {record corners} {
    variable angle_header
    return [corner_table $record $angle_header $corners]
}

# corner -> mode -> {share_1pct share_5pct clipped drive i1 i0 vth vov amplitude}
proc datasheet::read_definitions {record corners} {
    variable definitions_header
    return [corner_table $record $definitions_header $corners]
}

# corner -> {pin above pout vds p1db margin short}, for every corner. A
# corner under the limit at the ceiling gives the ceiling as pin, with above
# set; short is how far it falls short of the aim, 0 where it meets it.
proc datasheet::read_overdrive {record corners} {
    variable overdrive_header
    set path [dict get $record path]
    set result {}
    foreach item [table $record $overdrive_header] {
        lassign $item line row
        lassign $row corner pin pout device vds p1db margin aim
        if {$corner ni $corners} {
            error "$path line $line: \"$corner\" is not a corner of the configuration"
        }
        if {[dict exists $result $corner]} {
            error "$path line $line: $corner is given twice"
        }
        set above [regsub {^above } $pin {} pin]
        regsub {^over } $margin {} margin
        foreach {name cell} [list "highest safe input" $pin "output there" $pout "its peak Vds" $vds \
                "high-gain input P1dB" $p1db "past P1dB" $margin] {
            if {![number $cell]} {
                error "$path line $line: \"$name\" of $corner is \"$cell\", not a number"
            }
        }
        if {$aim eq "met"} {
            set short 0
        } elseif {![regexp {^\*\*short by (\S+) dB\*\*$} $aim -> short] || ![number $short]} {
            error "$path line $line: the aim of $corner is \"$aim\", neither met nor short"
        }
        dict set result $corner [list $pin $above $pout $vds $p1db $margin $short]
    }
    set missing [lmap corner $corners {expr {[dict exists $result $corner] ? [continue] : $corner}}]
    if {[llength $missing] > 0} {
        error "$path has no row for [join $missing {, }]"
    }
    return $result
}

# corner -> mode -> {model_pin model_pout extracted_pin extracted_pout}
proc datasheet::read_amam {record corners} {
    variable amam_header
    return [corner_table $record $amam_header $corners]
}

# curve: mode -> {drive out gain phase supply pae model_out model_gain
# model_phase ...} in rising drive; p1db: mode -> {pin pout model_pin
# model_pout}. The record gives no model past its highest fit drive, and
# those model cells come back empty.
proc datasheet::read_compression {record} {
    variable curve_header
    variable p1db_header
    set path [dict get $record path]
    set points {}
    foreach item [table $record $curve_header] {
        lassign $item line row
        set mode [mode_of $path $line [lindex $row 0]]
        if {[lrange $row 7 end] eq {{past the fit} {} {}}} {
            set numbers [concat [numbers $path $line [lrange $row 0 6] $curve_header 1] {{} {} {}}]
        } else {
            set numbers [numbers $path $line $row $curve_header 1]
        }
        set drive [lindex $numbers 0]
        if {[dict exists $points $mode $drive]} {
            error "$path line $line: $mode at $drive dBm is given twice"
        }
        dict set points $mode $drive $numbers
    }
    set curve {}
    foreach mode {HG LG} {
        if {![dict exists $points $mode] || [dict size [dict get $points $mode]] < 2} {
            error "$path: the curve holds fewer than two drives in $mode"
        }
        set rows {}
        foreach drive [lsort -real [dict keys [dict get $points $mode]]] {
            lappend rows [dict get $points $mode $drive]
        }
        dict set curve $mode $rows
    }

    set p1db {}
    foreach item [table $record $p1db_header] {
        lassign $item line row
        set mode [mode_of $path $line [lindex $row 0]]
        if {[dict exists $p1db $mode]} {
            error "$path line $line: the P1dB of $mode is given twice"
        }
        dict set p1db $mode [numbers $path $line $row $p1db_header 1]
    }
    foreach mode {HG LG} {
        if {![dict exists $p1db $mode]} {
            error "$path: the P1dB table has no $mode row"
        }
    }
    return [dict create curve $curve p1db $p1db]
}

# mode -> {drive out im3 oip3} at the lowest drive, with the number of drives
proc datasheet::read_twotone {record} {
    variable twotone_header
    set path [dict get $record path]
    set result {}
    foreach item [table $record $twotone_header] {
        lassign $item line row
        set mode [mode_of $path $line [lindex $row 0]]
        set numbers [numbers $path $line $row $twotone_header 1]
        dict incr counts $mode
        if {![dict exists $result $mode] || [lindex $numbers 0] < [lindex [dict get $result $mode] 0]} {
            dict set result $mode $numbers
        } elseif {[lindex $numbers 0] == [lindex [dict get $result $mode] 0]} {
            error "$path line $line: $mode at [lindex $numbers 0] dBm is given twice"
        }
    }
    foreach mode {HG LG} {
        if {![dict exists $result $mode]} {
            error "$path: the two-tone table has no $mode row"
        }
        dict lappend result $mode [dict get $counts $mode]
    }
    return $result
}

# figure -> {samples mean sigma worst seed}, for the figures asked for
proc datasheet::read_mismatch {record figures} {
    variable mismatch_header
    set path [dict get $record path]
    set result {}
    foreach item [table $record $mismatch_header] {
        lassign $item line row
        lassign $row figure samples mean sigma worst
        if {$figure ni $figures} {
            continue
        }
        regsub {^\*\*(\S+) misses\*\*} $worst {\1} worst
        if {![regexp {^(\S+) \(seed (\d+)\)$} $worst -> value seed] || ![number $value]} {
            error "$path line $line: the worst of $figure is \"$worst\", not a value and its seed"
        }
        foreach {name cell} [list samples $samples mean $mean sigma $sigma] {
            if {![number $cell]} {
                error "$path line $line: the $name of $figure is \"$cell\", not a number"
            }
        }
        dict set result $figure [list $samples $mean $sigma $value $seed]
    }
    foreach figure $figures {
        if {![dict exists $result $figure]} {
            error "$path has no row for $figure"
        }
    }
    return $result
}

# S-parameter run

# The run folder of `signoff sim ... sparam --corner tt`: its corner line,
# netlist, the date of its tables, and per mode a list of
# {frequency sdd21_db sdd11_db mu_dd mu_cc}
proc datasheet::read_sparam {folder} {
    set run [file join $folder spec sparam tt]
    set deck [file join $run run.sp]
    set first [lindex [split [read_text $deck] \n] 0]
    if {![regexp {^\* run at (tt\M.*)$} $first -> corner]} {
        error "$deck does not begin with a tt corner line"
    }

    set values [read_values [file join $folder spec values.csv]]
    set netlists [lsort -unique [concat {*}[lmap {row wheres} $values {
        lmap {where entry} $wheres {lindex $entry 2}
    }]]]
    if {[llength $netlists] != 1} {
        error "the S-parameter run mixes the netlists [join $netlists {, }]"
    }

    set result [dict create corner $corner netlist [lindex $netlists 0]]
    foreach mode {hg lg} {
        set path [file join $run sp_$mode.txt]
        if {[catch {mixed::read4 $path} points]} {
            error "S-parameters of $mode: $points"
        }
        set rows {}
        foreach point $points {
            lassign $point f s4
            set modes [mixed::from_single $s4]
            set dd [dict get $modes dd]
            set cc [dict get $modes cc]
            if {[catch {
                lappend rows [list $f [mixed::db [lindex $dd 1 0]] [mixed::db [lindex $dd 0 0]] \
                        [mixed::mu $dd] [mixed::mu $cc]]
            } message]} {
                error "$path at [format %g $f] Hz: $message"
            }
        }
        dict set result $mode $rows
    }
    dict set result date [clock format [file mtime [file join $run sp_hg.txt]] -format %Y-%m-%d -gmt 1]
    return $result
}
