source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set angle_header "| corner | mode | gain at -20 dBm (dB) | input P1dB (dBm) | output P1dB (dBm) | angle (deg) | peak current (mA) | runs |"

proc angle_record {name rows} {
    return [makeFile [join [concat [list "# Test input" "" $::angle_header "|---|---|---|---|---|---|---|---|"] $rows] \n] $name]
}

# AM-AM record

test amam-1.1 {an angle record without its table is refused} -body {
    set angle [makeFile "# Test input\n\nno table here\n" angle_none.md]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle] status out err
    list $status $err
} -cleanup {
    removeDirectory amam_empty
} -result {1 {amam record: */angle_none.md holds no table of P1dB by corner}} -match glob

test amam-1.2 {a garbled row of the angle record is refused} -body {
    set angle [angle_record angle_garbled.md {"| tt | HG | 12.57 | x | 7.20 | 240.3 | 14.58 | 3 |"}]
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle] status out err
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
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] tt $angle] status out err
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
    lassign [run_record amam_record.tcl [makeDirectory amam_empty] ss_hot $angle] status out err
    list $status [string match "*ss_hot HG: no extracted P1dB in the angle record*" $out]
} -cleanup {
    removeDirectory amam_empty
} -result {1 1}

# Compression and two-tone records

test compression-1.1 {no fitted model at tt is refused} -body {
    lassign [run_record compression_record.tcl [makeDirectory compression_empty] -30,-29] status out err
    list $status [string match "compression record: no fitted model at *" $err]
} -cleanup {
    removeDirectory compression_empty
} -result {1 1}

test twotone-1.1 {no fitted model at tt is refused} -body {
    lassign [run_record twotone_record.tcl [makeDirectory twotone_empty]] status out err
    list $status [string match "twotone record: no fitted model at *" $err]
} -cleanup {
    removeDirectory twotone_empty
} -result {1 1}

test usage-1.1 {each record refuses a wrong argument count} -body {
    list [lindex [run_record amam_record.tcl a b] 0] [lindex [run_record compression_record.tcl a] 0] \
            [lindex [run_record twotone_record.tcl] 0]
} -result {2 2 2}

cleanupTests
