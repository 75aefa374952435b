source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure kick.tcl]

# Synthetic runs

# 16 ns with the kick at 12 ns. The 4 ns after it need 11 periods of shift,
# so the floor reaches back to 3.5 ns.
set grid [uneven_grid 16e-9 6.4e-12]

proc kicked {name response {peak 2e-3}} {
    return [write_run $name [run_table $::grid [kick_columns 12e-9 $peak $response]]]
}

# The value of "name = value" among printed lines
proc figure {text name} {
    foreach line [split $text \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key eq $name} {
            return $value
        }
    }
    return "no $name in: $text"
}

proc comment {text} {
    return [lindex [split $text \n] end]
}

# A ring decaying at 15 dB/ns is exp(-a s) with a = 15 / (20 log10 e) per ns
proc nepers {db_per_ns} {
    return [expr {$db_per_ns * 1e9 / (20.0 / log(10.0))}]
}

set ring_path [kicked kick_ring.txt [format {0.02 * exp(-%.8g * $s) * sin(2 * acos(-1.0) * 3.1e9 * $s)} [nepers 15]]]

# Decay

test kick-1.1 {a ring at 3.1 GHz decaying 15 dB/ns on the 2 f0 wave} -body {
    lassign [run_script kick.tcl $ring_path] status out err
    regexp {ringing at (\S+) GHz} [comment $out] -> ringing
    list $status [near [figure $out kick_decay_db_ns] 15.0 0.5] [near $ringing 3.1 0.05] $err
} -result {0 ok ok {}}

test kick-1.2 {the same ring kicked the other way reads the same} -body {
    set path [kicked kick_ring_down.txt [format {-0.02 * exp(-%.8g * $s) * sin(2 * acos(-1.0) * 3.1e9 * $s)} [nepers 15]] -2e-3]
    near [dict get [kick::decay [table::read $path]] rate_db_ns] 15.0 0.5
} -result ok

# With no ringing the windows are an eighth of a period, 51 ps. A 100 ps
# time constant is 86.86 dB/ns.
test kick-1.3 {an overdamped response with a 100 ps time constant} -body {
    set path [kicked kick_overdamped.txt {0.01 * exp(-$s / 100e-12)}]
    set result [kick::decay [table::read $path]]
    list [near [dict get $result rate_db_ns] 86.86 1.0] [dict get $result ringing_hz] \
            [near [dict get $result width] 51.02e-12 0.01e-12]
} -result {ok {} ok}

# A fast ring at 23 GHz dies within the first window, which the fit leaves
# out, so the slower tail alone sets the decay
test kick-1.4 {a fast first ring on a 100 ps tail reads the tail} -body {
    set path [kicked kick_two.txt {0.03 * exp(-$s / 20e-12) * sin(2 * acos(-1.0) * 23e9 * $s) + 0.01 * exp(-$s / 100e-12)}]
    near [dict get [kick::decay [table::read $path]] rate_db_ns] 86.86 3.0
} -result ok

# The lin bench runs 2 ns past the kick, which still holds five periods of a
# ring at 2.6 GHz; the fit takes the four after the first
test kick-1.5 {a ring at 2.6 GHz decaying 10 dB/ns in a run 2 ns past the kick} -body {
    set table [run_table [uneven_grid 14e-9 6.4e-12] [kick_columns 12e-9 2e-3 \
            [format {0.02 * exp(-%.8g * $s) * cos(2 * acos(-1.0) * 2.6e9 * $s)} [nepers 10]]]]
    set result [kick::decay $table]
    list [near [dict get $result rate_db_ns] 10.0 1.0] [dict get $result windows] \
            [near [dict get $result ringing_hz] 2.6e9 0.05e9]
} -result {ok 4 ok}

test kick-1.6 {the printed line names the kick and the floor} -body {
    lassign [run_script kick.tcl $ring_path] status out err
    regexp {^# kick 2\.0 mA at 11\.99\d ns, ringing at 3\.\d\d GHz, \d+ windows of \d+\.\d ps from \S+ V rms over a \S+ V floor$} [comment $out]
} -result 1

# Failures

test kick-2.1 {a ring that grows 10 dB/ns is refused} -body {
    set path [kicked kick_growing.txt [format {0.002 * exp(%.8g * $s) * sin(2 * acos(-1.0) * 3.1e9 * $s)} [nepers 10]]]
    run_script kick.tcl $path
} -match glob -result {1 {} {kick: the response to the kick grows by * dB/ns over * windows}}

test kick-2.2 {a kick that leaves ct alone is refused} -body {
    run_script kick.tcl [kicked kick_silent.txt 0.0]
} -match glob -result {1 {} {kick: no response to the kick at v(xdut.ct): its largest window is * V rms against a floor of * V}}

test kick-2.3 {a run with no kick current is refused} -body {
    run_script kick.tcl [kicked kick_none.txt {0.01 * exp(-$s / 100e-12)} 0.0]
} -result {1 {} {kick: no kick: the kick current is zero throughout the run}}

test kick-2.4 {a response only a few windows long is refused} -body {
    set path [kicked kick_brief.txt {0.01 * exp(-$s / 10e-12)}]
    run_script kick.tcl $path
} -match glob -result {1 {} {kick: the response to the kick stands over the floor for * windows of 51.0 ps after the first, fewer than 3}}

test kick-2.5 {a run that ends during the kick is refused} -body {
    set table [run_table [uneven_grid 12.05e-9 6.4e-12] [kick_columns 12e-9 2e-3 0.0]]
    kick::decay $table
} -returnCodes error -result {no run after the kick: the kick current still flows at the last row}

test kick-2.6 {a kick too early for a floor before it is refused} -body {
    set table [run_table $grid [kick_columns 6e-9 2e-3 {0.01 * exp(-$s / 100e-12)}]]
    kick::decay $table
} -returnCodes error -match glob -result {the run before the kick is too short: the floor needs * ns before 5.99* ns}

# Inputs

foreach {name file message} {
    missing nofile.txt {no such file}
    empty empty.txt {file is empty}
    header garbled_header_only.txt {no data rows}
    garbled garbled_not_number.txt {is not a number}
    ragged garbled_ragged.txt {fields where the header has}
    backwards garbled_backwards.txt {does not increase}
} {
    test kick-3.$name "a $name table is refused" -body {
        lassign [run_script kick.tcl [case $file]] status out err
        list $status $out [string match "kick: table *$file*$message*" $err]
    } -result {1 {} 1}
}

test kick-3.columns {a run without the kick's columns is refused} -body {
    run_script kick.tcl [case tone_two.txt]
} -match glob -result {1 {} {kick: no column "v(xdut.ct)" in the table; present: *}}

test kick-3.usage {no file} -body {
    run_script kick.tcl
} -result {1 {} {kick: usage: tclsh kick.tcl FILE}}

# The run before the kick

set rows_before 0
foreach t $grid {
    if {$t <= 12e-9} {
        incr rows_before
    }
}

test kick-4.1 {the rows before the kick, up to the last without current} -body {
    set table [table::read $ring_path]
    set before [kick::before $table]
    set time [dict get $before time]
    set current [dict get $table i(vkick)]
    set last [expr {[llength $time] - 1}]
    list [expr {[lindex $time end] <= 12e-9}] [lindex $current $last] \
            [expr {[lindex $current $last+1] > 0}] [llength [dict get $before v(xdut.ct)]] \
            [expr {[llength [dict keys $before]] == [llength [dict keys $table]]}]
} -result [list 1 0.0 1 $rows_before 1]

cleanupTests
