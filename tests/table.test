source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure table.tcl]

# Reading

test table-1.1 {real columns keep their names, lengths and values} -body {
    set table [table::read [case tone_two.txt]]
    list [dict keys $table] [llength [dict get $table time]] \
            [lindex [dict get $table v(outn)] 0] [lindex [dict get $table time] end]
} -result {{time v(outp) v(outn)} 801 -0.616502367 4e-9}

test table-1.2 {a complex vector pairs its two columns as re im} -body {
    set table [table::read [case sp_hg.txt]]
    list [llength [dict keys $table]] [lindex [dict get $table frequency] 0] \
            [lindex [dict get $table s_1_3] 0] [llength [dict get $table s_4_4]]
} -result {17 400000000.0 {1.1 0.0} 9}

test table-1.3 {a column that is absent is named along with those present} -body {
    table::column [table::read [case tone_two.txt]] v(inp)
} -returnCodes error -result {no column "v(inp)" in the table; present: time, v(outp), v(outn)}

test table-1.4 {a column that is present comes back whole} -body {
    set table [dict create time {0.0 1.0} v(a) {2.0 3.0}]
    table::column $table v(a)
} -result {2.0 3.0}

test table-1.5 {leading zeros read as decimal, not octal} -setup {
    set path [makeFile " time v(a)\n 0.0 010\n 1.0 -0.5e+01" zeros.txt]
} -body {
    dict get [table::read $path] v(a)
} -cleanup {
    removeFile zeros.txt
} -result {10.0 -5.0}

# Refusals

test table-2.1 {missing file} -body {
    table::read [case nofile.txt]
} -returnCodes error -match glob -result {table */nofile.txt: no such file}

test table-2.2 {empty file} -body {
    table::read [case empty.txt]
} -returnCodes error -match glob -result {table */empty.txt: file is empty}

test table-2.3 {header with no data rows} -body {
    table::read [case garbled_header_only.txt]
} -returnCodes error -match glob -result {table */garbled_header_only.txt: header on line 1 but no data rows}

test table-2.4 {ragged row} -body {
    table::read [case garbled_ragged.txt]
} -returnCodes error -match glob -result {table */garbled_ragged.txt line 5: 2 fields where the header has 3}

test table-2.5 {field that is not a number} -body {
    table::read [case garbled_not_number.txt]
} -returnCodes error -match glob -result {table */garbled_not_number.txt line 5: "8.4613S484e-01" is not a number}

test table-2.6 {scale that steps back} -body {
    table::read [case garbled_backwards.txt]
} -returnCodes error -match glob -result {table */garbled_backwards.txt line 5: time 6.08484630e-12 does not increase on the row before}

test table-2.7 {nan and hexadecimal are not taken as numbers} -setup {
    set path [makeFile " time v(a)\n 0.0 1.0\n 1.0 nan\n 2.0 0x10" odd.txt]
} -body {
    list [catch {table::read $path} message] [string match {*line 3: "nan" is not a number} $message]
} -cleanup {
    removeFile odd.txt
} -result {1 1}

test table-2.8 {a repeated time point is refused as well} -setup {
    set path [makeFile " time v(a)\n 0.0 1.0\n 1.0 2.0\n 1.0 3.0" repeat.txt]
} -body {
    table::read $path
} -cleanup {
    removeFile repeat.txt
} -returnCodes error -match glob -result {*line 4: time 1.0 does not increase on the row before}

cleanupTests
