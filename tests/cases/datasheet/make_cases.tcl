# Writes values.csv and the sparam run folder here: tclsh tests/cases/datasheet/make_cases.tcl

set here [file dirname [file normalize [info script]]]
set note "Test input for tests/datasheet.test, written by make_cases.tcl in this folder. The numbers are made up."

# values.csv: one value per corner, in this order
set corners {tt ss_cold ss_hot ff_cold ff_hot ss_hot_passives_low ff_cold_passives_high}
set rows {
    function dB {20 18 15 25 22 16 24}
    hg_gain dB {20 18 15 25 22 16 24}
    mode_step dB {3 3.5 4 2.5 3 4 2}
    linearity dBm {5 4 4.5 6 5.5 4.25 6.5}
    device_stress V {1 0.9 0.8 1.5 1.4 0.85 1.2}
    mu_differential_hg {} {2 1.9 1.8 2.2 2.1 1.7 1.6}
    mu_common_hg {} {3 2.9 2.8 3.2 3.1 2.7 2.6}
    mu_differential_lg {} {2 1.9 1.8 2.2 2.1 1.7 1.6}
    mu_common_lg {} {3 2.9 2.8 3.2 3.1 2.7 2.6}
    input_match dB {-20 -18 -16 -22 -21 -15 -19}
    model_hg_small dB {0.1 0.2 0.3 0.4 0.5 0.6 0.7}
    model_hg_linear dB {0.7 0.6 0.5 0.4 0.3 0.2 0.1}
    model_lg_small dB {0.1 0.2 0.3 0.4 0.5 0.6 0.7}
    model_lg_linear dB {0.7 0.6 0.5 0.4 0.3 0.2 0.1}
    coil_self_resonance GHz {6 6 6 6 6 6 6}
    coil_q {} {8 8 8 8 8 8 8}
    common_mode_kick dB/ns {80 60 65 90 95 100 75}
    replica_threshold mV {0 0 0.1 0 0 -0.1 0}
}
set lines [list row,where,value,unit,netlist]
lappend lines "function_typical,tt,20,dB,configured"
foreach {row unit values} $rows {
    foreach corner $corners value $values {
        lappend lines "$row,$corner,$value,$unit,configured"
    }
}

# second harmonic: -60 dBc but for sample 7 at -40 and sample 20 at -80, so the mean is -60
for {set sample 1} {$sample <= 30} {incr sample} {
    set value [expr {$sample == 7 ? -40 : $sample == 20 ? -80 : -60}]
    lappend lines "second_harmonic,tt sample $sample,$value,dBc,configured"
}
lappend lines "quiescent_power,tt,10,mW,configured" "pae,tt,20,%,configured" "powerdown_current,ff_hot,1,uA,configured"
set channel [open [file join $here values.csv] w]
puts $channel [join $lines \n]
close $channel

# S-parameters: Sdd21 = Scc21 = 10 in high gain and 1 in low gain, Sdd11 =
# Scc11 = 0.1 and Sdd22 = Scc22 = 0.5 with no reverse path, so mu is 2
set run [file join $here sparam spec sparam tt]
file mkdir $run
foreach {mode forward} {hg 10 lg 1} {
    set header " frequency"
    foreach i {1 2 3 4} {
        foreach j {1 2 3 4} {
            append header " s_${i}_$j s_${i}_$j"
        }
    }
    set lines [list "# $note" $header]
    foreach f {0.5e9 1e9 2.45e9 5e9 8e9} {
        set line " $f"
        foreach i {1 2 3 4} {
            foreach j {1 2 3 4} {
                set value 0
                if {$i == $j} {
                    set value [expr {$i <= 2 ? 0.1 : 0.5}]
                } elseif {($i == 3 && $j == 1) || ($i == 4 && $j == 2)} {
                    set value $forward
                }
                append line " $value 0"
            }
        }
        lappend lines $line
    }
    set channel [open [file join $run sp_$mode.txt] w]
    puts $channel [join $lines \n]
    close $channel
}
set channel [open [file join $run run.sp] w]
puts $channel "* run at tt, test input"
puts $channel "* $note"
close $channel
set channel [open [file join $here sparam spec values.csv] w]
puts $channel "row,where,value,unit,netlist"
foreach row {mu_differential_hg mu_common_hg mu_differential_lg mu_common_lg} {
    puts $channel "$row,tt,2,,configured"
}
puts $channel "input_match,tt,-20,dB,configured"
close $channel
