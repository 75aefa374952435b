source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $::root measure model.tcl]

set osdi [file join $::root build model cutsail.osdi]

# Fit drives

test drives-1.1 {tt: fit drives between and past, never on a checked drive} -body {
    set result {}
    foreach drive [model::drives hg -8.569] {
        lassign $drive name dbm use
        lappend result [format "%s %.3f %s" $name $dbm $use]
    }
    set result
} -result {{small -30.000 fit} {between1 -15.999 fit} {between2 -11.998 fit} {past1 -6.069 fit} {past2 -3.569 fit} {past3 -1.069 fit} {past4 1.431 fit} {checked -20.000 check} {lin -8.569 check}}

test drives-1.2 {low gain goes further past the linearity drive} -body {
    lmap drive [lrange [model::drives lg -8.0] 3 6] {format %.1f [lindex $drive 1]}
} -result {-4.5 -1.0 2.5 6.0}

test drives-1.3 {a linearity drive too close to -20 dBm is refused} -body {
    model::drives hg -19.0
} -returnCodes error -match glob -result {linearity drive -19.000 dBm is too close*}

test drives-1.4 {an unknown mode is refused} -body {
    model::drives mid -8.0
} -returnCodes error -result {no mode mid}

# Least squares

test lsq-1.1 {a known fit of the model's own form comes back} -body {
    set us {0.0002 0.005 0.016 0.05 0.08 0.1 0.15}
    set coefficients {1.45 2.0 -10.0 -0.5}
    set rows [lmap u $us {model::basis $u 1000.0}]
    set ys [lmap row $rows {
        set y 0.0
        foreach x $row k $coefficients { set y [expr {$y + $x * $k}] }
        set y
    }]
    set fit [model::lsq $rows $ys [lrepeat 7 1.0]]
    lmap k $fit expected $coefficients {near $k $expected [expr {1e-6 * abs($expected)}]}
} -result {ok ok ok ok}

# Three points at x = 0, 1, 2 with y = 0, 1, 0 for a straight line: the
# weight on the first point pulls the line through it.
test lsq-1.2 {a heavy point is held} -body {
    lassign [model::lsq {{1 0.0} {1 1.0} {1 2.0}} {0.0 1.0 0.0} {1000.0 1.0 1.0}] c0 c1
    list [near $c0 0.0 0.01] [near $c1 0.2 0.01]
} -result {ok ok}

test lsq-1.3 {too few points, unequal lists or a zero column are refused} -body {
    list [catch {model::lsq {{1 1 1} {1 2 4}} {1 2} {1 1}} a] $a \
            [catch {model::lsq {{1 1} {1 2} {1 3}} {1 2} {1 1 1}} b] $b \
            [catch {model::lsq {{1 0} {1 0} {1 0}} {1 2 3} {1 1 1}} c] $c
} -result {1 {lsq: 2 points cannot fix 3 coefficients} 1 {lsq: row, y and weight lists differ in length} 1 {lsq: column 1 is zero at every point}}

test lsq-1.4 {points that cannot fix the coefficients are refused} -body {
    model::lsq {{1 1} {1 1} {1 1}} {1 2 3} {1 1 1}
} -returnCodes error -result {lsq: the points do not fix the 2 coefficients}

# One mode from points of the model's own form: ln G = ln 4 + 2 u - 10 u^2
# - 0.5 ln(1 + 1000 u^3), phi = 2.6 + 3 u + 0.2 ln(1 + 1000 u^3). The phase
# crosses 180 degrees and is given as a lag there, so it must be unwrapped.
# The knee 1000 lies on the grid.
test fit_mode-1.1 {gain, knee and a phase that wraps} -body {
    set truth [dict create a [list [expr {log(4.0)}] 2.0 -10.0 0.5] b {2.6 3.0 0.0 0.2} c 1000.0]
    set points {}
    foreach u {0.0002 0.005 0.016 0.05 0.08 0.12 0.2} {
        lassign [model::predict $truth $u] gain phase
        if {$phase > 180} {
            set phase [expr {$phase - 360.0}]
        }
        lappend points [dict create u $u gain_db $gain phase_deg $phase]
    }
    set fit [model::fit_mode $points]
    lassign [model::predict $fit 0.18] gain phase
    lassign [model::predict $truth 0.18] gain_true phase_true
    list [near [dict get $fit c] 1000.0 1e-6] [near $gain $gain_true 1e-6] [near $phase $phase_true 1e-6] \
            [expr {$phase_true > 180}]
} -result {ok ok ok 1}

test card-1.1 {the .model card carries every coefficient of both modes} -body {
    set fits [dict create hg {a {1 2 3 4} b {6 7 8 9} c 1000} lg {a {0 0 0 0} b {0 0 0 0} c 0.5}]
    set card [model::card envelope $fits 1.8]
    list [lindex [split $card \n] 0] [regexp {hg_a3=4\.0+e\+00} $card] [regexp {hg_b0=6\.0+e\+00} $card] \
            [regexp {hg_c=1\.0+e\+03} $card] [regexp -all {lg_([ab][0-3]|c)=} $card]
} -result {{.model envelope cutsail} 1 1 1 9}

# The whole circuit's deck

test runs_control-1.1 {each run stops at its own time where it has one, else at the deck's} -body {
    set text [model::runs_control {{first hg -30.0 30n} {second lg 2.5}} 60n]
    list [regexp -all {tran 6\.4p } $text] [regexp {pin_dbm=-30\.0000\nalterparam lg_from=0\nalterparam lg_to=0\nreset\ntran 6\.4p 30n 0 6\.4p\nwrdata first\.txt} $text] \
            [regexp {pin_dbm=2\.5000\nalterparam lg_from=1\nalterparam lg_to=1\nreset\ntran 6\.4p 60n 0 6\.4p\nwrdata second\.txt} $text]
} -result {2 1 1}


test offcore-1.1 {the top level without the schematic core and outnet} -body {
    set text [model::offcore $::root]
    list [regexp {cutsail_core\.sp} $text] [regexp {outnet\.sp} $text] [regexp {\.subckt cutsail } $text] \
            [regexp [file join $::root src coil.sp] $text]
} -result {0 0 1 1}

test offcore-1.2 {an include the bench does not know is refused} -setup {
    set scratch [makeDirectory offcore_root]
    file mkdir [file join $scratch src]
    makeFile ".include other.sp\n.include cutsail_core.sp\n" [file join $scratch src cutsail.sp]
} -body {
    model::offcore $scratch
} -cleanup {
    removeDirectory offcore_root
} -returnCodes error -result {src/cutsail.sp includes other.sp, which the model bench does not know}

test offcore-1.3 {a top level without the core is refused} -setup {
    set scratch [makeDirectory offcore_root]
    file mkdir [file join $scratch src]
    makeFile ".include coil.sp\n" [file join $scratch src cutsail.sp]
} -body {
    model::offcore $scratch
} -cleanup {
    removeDirectory offcore_root
} -returnCodes error -result {src/cutsail.sp no longer includes cutsail_core.sp}

test offcore-1.4 {a top level without outnet is refused} -setup {
    set scratch [makeDirectory offcore_root]
    file mkdir [file join $scratch src]
    makeFile ".include coil.sp\n.include cutsail_core.sp\n" [file join $scratch src cutsail.sp]
} -body {
    model::offcore $scratch
} -cleanup {
    removeDirectory offcore_root
} -returnCodes error -result {src/cutsail.sp no longer includes outnet.sp}

test netlist-1.1 {a netlist with both drawn cells is taken} -setup {
    set path [makeFile ".subckt cutsail_core gp gn dp dn vdd vss iref lg pd\n.ends\n.SUBCKT outnet dp dn ct outp outn vdd vss\n.ends\n" cells_both.spice]
} -body {
    model::netlist_cells $path
} -cleanup {
    removeFile cells_both.spice
} -result {}

test netlist-1.2 {a netlist of the core alone is refused} -setup {
    set path [makeFile ".subckt cutsail_core gp gn dp dn vdd vss iref lg pd\n.ends\n" cells_core.spice]
} -body {
    model::netlist_cells $path
} -cleanup {
    removeFile cells_core.spice
} -returnCodes error -match glob -result {*cells_core.spice holds no subcircuit outnet; list it in the model bench's cell key}

test environment-1.1 {outside signoff the bench refuses to start} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    model::environment SIGNOFF_DIR
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set; the model bench runs under signoff}

# A fitted model's folder

proc fitted_folder {name card drives} {
    set folder [makeDirectory $name]
    makeFile $card [file join $folder envelope.model]
    if {$drives ne ""} {
        makeFile $drives [file join $folder fit_drives.txt]
    }
    return $folder
}

test fitted-1.1 {the card, its supply and the highest fit drive of each mode} -body {
    set folder [fitted_folder fitted_good ".model envelope cutsail\n+ vdd=1.62\n+ hg_a0=1.4" \
            "hg -30.000 -16.000 1.431\nlg -30.000 5.431 -16.000"]
    set fitted [model::fitted $folder]
    list [dict get $fitted vdd] [dict get $fitted top hg] [dict get $fitted top lg]
} -cleanup {
    removeDirectory fitted_good
} -result {1.62 1.431 5.431}

test fitted-1.2 {a garbled or incomplete list of fit drives is refused} -body {
    set card ".model envelope cutsail\n+ vdd=1.8"
    set a [fitted_folder fitted_a $card "hg -30.000 x\nlg -30.000"]
    set b [fitted_folder fitted_b $card "hg -30.000 -16.000"]
    set c [fitted_folder fitted_c $card ""]
    list [catch {model::fitted $a} one] [string match "*garbled line*" $one] \
            [catch {model::fitted $b} two] [string match "*holds no fit drives for lg" $two] \
            [catch {model::fitted $c} three] [string match "no fit drives at *" $three]
} -cleanup {
    removeDirectory fitted_a
    removeDirectory fitted_b
    removeDirectory fitted_c
} -result {1 1 1 1 1 1}

test fitted-1.3 {a card of another model is refused} -body {
    model::fitted [fitted_folder fitted_other ".model envelope other vdd=1.8" "hg 1\nlg 1"]
} -cleanup {
    removeDirectory fitted_other
} -returnCodes error -match glob -result {*is not a .model card of the envelope model}

# The compiled model in ngspice

proc model_run {name card runs} {
    set folder [makeDirectory $name]
    model::spiceinit $folder $::osdi
    model::simulate $folder model.sp [model::model_deck $card 1.8 $runs] $runs
    return $folder
}

# Design review, finding R1: at the operating point v and ddt(v) are zero,
# so u is zero, and the model must still solve and read no output.
test zero-1.1 {the model at zero drive finds its operating point and reads zero} -setup {
    set folder [makeDirectory model_zero]
    model::spiceinit $folder $::osdi
    set card ".model envelope cutsail hg_a0=1.45 hg_a1=2 hg_a2=-30 hg_b0=2.7 hg_b1=3"
    set deck [string map [list CARD $card] [model::model_deck CARD 1.8 {}]]
    set deck [string map [list "set wr_singlescale" "op\nprint v(outp) v(outn) v(inp)\nset wr_singlescale"] $deck]
    set deck [string map [list "sin(0 {emf} {f0})" "" "sin(0 {-emf} {f0})" ""] $deck]
} -body {
    set channel [open [file join $folder zero.sp] w]
    puts $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b zero.sp 2>@1} log]
    cd $here
    set values {}
    foreach name {v(outp) v(outn) v(inp)} {
        if {[regexp "[string map {( \\( ) \\)} $name] = (\\S+)" $log -> value]} {
            lappend values $value
        } else {
            lappend values "no $name"
        }
    }
    list $status [regexp -nocase {error|nan} $log] $values
} -cleanup {
    removeDirectory model_zero
} -result {0 0 {0.000000e+00 0.000000e+00 0.000000e+00}}

# ln G = 1.45 is 12.594 dB; in low gain ln G = 1.1 is 9.554 dB, and pd
# high leaves nothing.
test gain-1.1 {small-signal gain of each mode, as lg selects it} -body {
    set card ".model envelope cutsail hg_a0=1.45 lg_a0=1.1 hg_b0=0.5 lg_b0=-0.5"
    set runs {{model_hg hg -30.0} {model_lg lg -30.0}}
    set folder [model_run model_gain $card $runs]
    set high [curve::point [table::read [file join $folder model_hg.txt]]]
    set low [curve::point [table::read [file join $folder model_lg.txt]]]
    list [near [dict get $high gain_db] 12.594 0.02] [near [dict get $low gain_db] 9.554 0.02] \
            [near [dict get $high phase_deg] 28.65 0.5] [near [dict get $low phase_deg] -28.65 0.5]
} -cleanup {
    removeDirectory model_gain
} -result {ok ok ok ok}

# ln G = 1.45 - 10 u: at -10 dBm, u = 0.02 V^2 and the gain is 1.737 dB
# under the small-signal 12.594 dB.
test gain-1.2 {compression follows ln G in u} -body {
    set card ".model envelope cutsail hg_a0=1.45 hg_a1=-10"
    set folder [model_run model_compression $card {{model_hg hg -10.0}}]
    set point [curve::point [table::read [file join $folder model_hg.txt]]]
    list [near [dict get $point gain_db] 10.857 0.03] [near_relative [dict get $point u] 0.02 0.01]
} -cleanup {
    removeDirectory model_compression
} -result {ok ok}

test read_point-1.1 {a run at another drive than meant is refused} -body {
    set card ".model envelope cutsail hg_a0=1.45"
    set folder [model_run model_drive $card {{model_hg hg -30.0}}]
    model::read_point $folder {model_hg hg -20.0} 1.8
} -cleanup {
    removeDirectory model_drive
} -returnCodes error -result {run model_hg: drive -30.007 dBm, meant -20.000 dBm}

test read_point-1.2 {a run in the other mode than meant is refused} -body {
    set card ".model envelope cutsail hg_a0=1.45"
    set folder [model_run model_mode $card {{model_hg hg -30.0}}]
    model::read_point $folder {model_hg lg -30.0} 1.8
} -cleanup {
    removeDirectory model_mode
} -returnCodes error -result {run model_hg: lg at 0.000 V, meant 1.800 V for lg}

# Design review, finding R3: the error at -20 dBm must depend on the model's
# expansion. With ln G = 1.45 + 10 u, the gain at -20 dBm (u = 2.0e-3 V^2)
# is 0.174 dB over the small-signal gain; a copy of the model with that term
# patched out must read exactly that much less.
test r3-1.1 {a model without its expansion term moves the output at -20 dBm} -setup {
    set scratch [makeDirectory model_r3]
    file mkdir [file join $scratch model]
    file copy -force [file join $::root model cutsail.va] [file join $scratch model cutsail.va]
    set here [pwd]
    cd $scratch
    exec patch -p1 -s < [case model_no_expansion.patch]
    exec openvaf model/cutsail.va -o [file join $scratch patched.osdi] 2>@1
    cd $here
} -body {
    set card ".model envelope cutsail hg_a0=1.45 hg_a1=10"
    set runs {{model_hg hg -20.0}}
    set gains {}
    foreach compiled [list $::osdi [file join $scratch patched.osdi]] name {whole patched} {
        set folder [file join $scratch $name]
        file mkdir $folder
        model::spiceinit $folder $compiled
        model::simulate $folder model.sp [model::model_deck $card 1.8 $runs] $runs
        lappend gains [dict get [curve::point [table::read [file join $folder model_hg.txt]]] gain_db]
    }
    lassign $gains whole patched
    list [near $whole 12.768 0.03] [near [expr {$whole - $patched}] 0.174 0.01]
} -cleanup {
    removeDirectory model_r3
} -result {ok ok}

test simulate-1.1 {a card that the compiled model does not know is refused} -body {
    set runs {{model_hg hg -30.0}}
    model_run model_unknown ".model envelope cutsail hg_a4=1" $runs
} -cleanup {
    removeDirectory model_unknown
} -returnCodes error -result {ngspice on model.sp: unrecognized parameter (hg_a4) - ignored}

test simulate-1.2 {a run that ngspice cannot start is refused} -body {
    set runs {{model_hg hg -30.0}}
    model_run model_nomodel ".model envelope absent hg_a0=1" $runs
} -cleanup {
    removeDirectory model_nomodel
} -returnCodes error -match glob -result {ngspice on model.sp failed: *}

test spiceinit-1.1 {a missing compiled model is refused} -body {
    model::spiceinit [makeDirectory model_missing] /nonexistent/cutsail.osdi
} -cleanup {
    removeDirectory model_missing
} -returnCodes error -result {compiled model /nonexistent/cutsail.osdi is missing (make model)}

# Runs again at twice their stop

test longer-1.1 {a refused run comes back twice as long} -body {
    list [model::longer {circuit_lg_past1 lg 1.25 40n}] [model::longer {circuit_lg_lin lg -5.9 120n}]
} -result {{circuit_lg_past1 lg 1.25 80n} {circuit_lg_lin lg -5.9 240n}}

test longer-1.2 {a stop not in ns is refused} -body {
    model::longer {circuit_hg_lin hg -6.0 4e-8}
} -returnCodes error -result {run circuit_hg_lin: stop 4e-8 is not in ns}

# Two decks at once

test halves-1.1 {runs split by simulated time, the longest first} -body {
    set runs {{a hg -30 30n} {b hg -10} {c lg -30 30n} {d lg -5 120n} {e hg -5} {f lg 0}}
    lmap half [model::halves $runs 40n] {lmap run $half {lindex $run 0}}
} -result {{d a} {b e f c}}

test halves-1.2 {one run fills one list and leaves the other empty} -body {
    model::halves {{a hg -30 80n}} 40n
} -result {{{a hg -30 80n}} {}}

test halves-1.3 {a stop not in ns is refused} -body {
    model::halves {{a hg -30} {b hg -20 4e-8}} 40n
} -returnCodes error -result {run b: stop 4e-8 is not in ns}

test simulate_halves-1.1 {two decks write every table, each run reading as in one deck} -setup {
    set card ".model envelope cutsail hg_a0=1.45 hg_a1=2 hg_a2=-30 hg_b0=2.7 hg_b1=3 lg_a0=1 lg_a1=1 lg_b0=2 lg_b1=2"
    set runs {{model_hg hg -10.0 20n} {model_lg lg -10.0 20n} {model_hg_small hg -30.0 20n}}
    set one [model_run model_one $card $runs]
    set two [makeDirectory model_two]
    model::spiceinit $two $::osdi
} -body {
    model::simulate_halves $two model [list model::model_deck $card 1.8] $runs 20n
    set result [lsort [glob -tails -directory $two model_*.sp]]
    foreach run $runs {
        set name [lindex $run 0]
        set a [dict get [curve::point [table::read [file join $one $name.txt]]] pout_dbm]
        set b [dict get [curve::point [table::read [file join $two $name.txt]]] pout_dbm]
        lappend result [expr {abs($a - $b) < 1e-9 ? "same" : "$a $b"}]
    }
    set result
} -cleanup {
    removeDirectory model_one
    removeDirectory model_two
} -result {model_1.sp model_2.sp same same same}

test simulate_halves-1.2 {a deck that fails is reported once both have ended} -setup {
    set folder [makeDirectory model_halves_bad]
    model::spiceinit $folder $::osdi
} -body {
    set runs {{model_hg hg -10.0 20n} {model_lg lg -10.0 20n}}
    model::simulate_halves $folder model [list model::model_deck ".model envelope cutsail hg_a4=1" 1.8] $runs 20n
} -cleanup {
    removeDirectory model_halves_bad
} -returnCodes error -result {ngspice on model_1.sp: unrecognized parameter (hg_a4) - ignored; ngspice on model_2.sp: unrecognized parameter (hg_a4) - ignored}

cleanupTests
