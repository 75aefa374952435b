# Tables written by ngspice's wrdata, with wr_singlescale and wr_vecnames set

namespace eval table {}

# Lines starting with # are skipped so that generated test inputs can say
# where they came from; ngspice itself never writes them.
proc table::read {path} {
    if {![file exists $path]} {
        error "table $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "table $path: cannot open: $channel"
    }
    set text [::read $channel]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$header eq ""} {
            set header $line
            set header_line $number
            continue
        }
        lappend rows $number $line
    }
    if {$header eq ""} {
        error "table $path: file is empty"
    }
    if {[llength $rows] == 0} {
        error "table $path: header on line $header_line but no data rows"
    }

    # Header: a complex vector is its name twice in a row
    set names [regexp -inline -all {\S+} $header]
    set columns {}
    set kinds {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {[dict exists $kinds $name]} {
            error "table $path line $header_line: column \"$name\" appears more than once"
        }
        if {$i > 0 && [lindex $names $i+1] eq $name} {
            dict set kinds $name complex
            incr i
        } else {
            dict set kinds $name real
        }
        lappend columns $name
    }
    set width [llength $names]
    set scale [lindex $columns 0]
    if {[dict get $kinds $scale] ne "real"} {
        error "table $path line $header_line: scale \"$scale\" is not a real column"
    }

    # Rows
    set previous {}
    foreach {number line} $rows {
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] != $width} {
            error "table $path line $number: [llength $fields] fields where the header has $width"
        }
        set i 0
        foreach field $fields {
            if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $field]} {
                error "table $path line $number: \"$field\" is not a number"
            }
            scan $field %g x
            if {abs($x) > 1e308} {
                error "table $path line $number: \"$field\" is out of range"
            }
            lappend values($i) $x
            incr i
        }
        set t [lindex $values(0) end]
        if {$previous ne "" && !($t > $previous)} {
            error "table $path line $number: $scale [lindex $fields 0] does not increase on the row before"
        }
        set previous $t
    }

    # Pair complex columns
    set result [dict create]
    set i 0
    foreach name $columns {
        if {[dict get $kinds $name] eq "real"} {
            dict set result $name $values($i)
            incr i
        } else {
            set pairs {}
            foreach re $values($i) im $values([expr {$i + 1}]) {
                lappend pairs [list $re $im]
            }
            dict set result $name $pairs
            incr i 2
        }
    }
    return $result
}

proc table::column {table name} {
    if {![dict exists $table $name]} {
        error "no column \"$name\" in the table; present: [join [dict keys $table] {, }]"
    }
    return [dict get $table $name]
}
