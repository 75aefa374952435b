# Cutsail core, drawn with the sky130A device generators

# finger counts and widths
set m1_fingers 42
set m2_fingers 60
set replica_fingers 2
set gainsel_fingers 2

set finger_w 3
set pitch 1.7
set y_m2 8.7
set out build/layout/cutsail_core.gds
set lef build/layout/cutsail_core.lef
set ports {gp gn dp dn vdd vss iref lg pd}

# LEF direction and use of each port
set port_kind {
    gp {input analog} gn {input analog} dp {output analog} dn {output analog}
    vdd {inout power} vss {inout ground} iref {input analog} lg {input signal}
    pd {input signal}
}

# The 5.73 um resistors are drawn 0.51 um long, and the schematic must say
# the same. At 0.5 um the generator's body is 0.34 um long in Magic, which
# fails Magic's full rules (P+ poly.1a) while KLayout's deck passes it.
set short_l 0.51

file mkdir [file dirname $out]
drc off
units internal
snap internal
cellname rename (UNNAMED) cutsail_core

# drawing helpers, in um
proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 200)}}]
    paint $layer
}

# A pin of one of the subcircuit's ports is made a port in the same order,
# while the box is still on its shape, so the LEF gets it as a PIN.
proc pin {text layer x0 y0 x1 y1} {
    global ports
    rect $layer $x0 $y0 $x1 $y1
    label $text c $layer
    set index [lsearch -exact $ports $text]
    if {$index >= 0} {
        global port_kind
        port make [expr {$index + 1}]
        lassign [dict get $port_kind $text] class use
        port class $class
        port use $use
    }
}

# Place a generated device with its origin at (x, y). The generator puts the
# device's bounding box at the cursor, so the cell is moved afterwards.
proc place {name x y flip args} {
    box values 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x0 + round($x * 200) - ($x0 + $x1) / 2}] [expr {$y0 + round($y * 200) - ($y0 + $y1) / 2}]
    select clear
}

# Via stack on a vertical strip at x, from metal $bottom to metal $top. Each
# metal runs past the cuts along the strip for the one-side enclosure rules.
proc stack {x y0 y1 bottom top} {
    foreach n {1 2 3 4} half {0.13 0.14 0.165 0.165} grow {0.03 0.045 0.03 0.005} {
        if {$n >= $bottom && $n <= $top} {
            rect m$n [expr {$x - $half}] [expr {$y0 - $grow}] [expr {$x + $half}] [expr {$y1 + $grow}]
        }
    }
    foreach n {1 2 3} half {0.13 0.14 0.16} {
        if {$n >= $bottom && $n < $top} {
            rect via$n [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        }
    }
}

# the same from metal1 on a wide pad, cuts in the box given
proc pad_stack {x0 y0 x1 y1 top} {
    foreach n {1 2 3 4} grow {0.03 0.045 0.03 0.03} {
        if {$n <= $top} {
            rect m$n [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
        }
    }
    foreach n {1 2 3} {
        if {$n < $top} { rect via$n $x0 $y0 $x1 $y1 }
    }
}

# substrate tap strip up to metal1
proc tap {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.29}] $x1 [expr {$y + 0.29}]
    rect li $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 + 0.2}] [expr {$y - 0.145}] [expr {$x1 - 0.2}] [expr {$y + 0.145}]
    rect psc [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.23}] [expr {$y - 0.085}] [expr {$x1 - 0.23}] [expr {$y + 0.085}]
}

# Two-finger units at L = 0.15 get alternate gate contacts, top and bottom.
# A poly strap joins the two fingers on the side that is wired.
proc poly_strap {x y hw side} {
    if {$side eq "top"} {
        rect poly [expr {$x - 0.315}] [expr {$y + $hw + 0.11}] [expr {$x + 0.405}] [expr {$y + $hw + 0.28}]
    } else {
        rect poly [expr {$x - 0.405}] [expr {$y - $hw - 0.28}] [expr {$x + 0.315}] [expr {$y - $hw - 0.11}]
    }
}

# gate pad at (x, y_pad) to a metal2 track, upwards or downwards
proc gate_stub {x y_pad track} {
    lassign $track t0 t1
    if {$y_pad < $t0} {
        set y0 $y_pad
        set y1 [expr {$t0 + 0.36}]
        set v0 [expr {$t0 + 0.07}]
    } else {
        set y0 [expr {$t1 - 0.36}]
        set y1 $y_pad
        set v0 [expr {$t1 - 0.33}]
    }
    rect m1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
    rect m2 [expr {$x - 0.13}] [expr {$v0 - 0.03}] [expr {$x + 0.13}] [expr {$v0 + 0.29}]
    rect via1 [expr {$x - 0.13}] $v0 [expr {$x + 0.13}] [expr {$v0 + 0.26}]
}

# half width and contact span of a finger w um wide
proc finger_span {w} {
    set hw [expr {$w / 2.0}]
    list $hw [expr {-$hw + 0.01}] [expr {$hw - 0.01}]
}

# Rows
#
# Units of two fingers (one where a count is odd) sit on a 1.7 um pitch.
# Slot 0 is the middle of the replica group. The pair fills outwards from it
# as p n n p, mirrored on the two sides, so both sides share the centroid and
# half of the neighbours are of the same side. M2 uses the same slots, so
# every cascode node runs on one straight strap.

proc row_units {fingers middle_half} {
    global pitch
    set units {}
    foreach sign {-1 1} p_fingers [list [expr {($fingers + 1) / 2}] [expr {$fingers / 2}]] {
        set pool(p) [lrepeat [expr {$p_fingers / 2}] 2]
        if {$p_fingers % 2} { lappend pool(p) 1 }
        set n_fingers [expr {$fingers - $p_fingers}]
        set pool(n) [lrepeat [expr {$n_fingers / 2}] 2]
        if {$n_fingers % 2} { lappend pool(n) 1 }
        set k 0
        while {[llength $pool(p)] || [llength $pool(n)]} {
            set side [lindex {p n n p} [expr {$k % 4}]]
            if {![llength $pool($side)]} { set side [expr {$side eq "p" ? "n" : "p"}] }
            incr k
            lappend units [list [expr {$sign * ($middle_half + $k) * $pitch}] $side [lindex $pool($side) 0]]
            set pool($side) [lrange $pool($side) 1 end]
        }
        lappend units [list [expr {$sign * ($middle_half + $k + 1) * $pitch}] dummy 2]
    }
    return $units
}

set middle {}
foreach kind {replica gainsel} fingers [list $replica_fingers $gainsel_fingers] {
    set nfs [lrepeat [expr {$fingers / 2}] 2]
    if {$fingers % 2} { lappend nfs 1 }
    if {$kind eq "gainsel"} { set nfs [lreverse $nfs] }
    foreach nf $nfs { lappend middle [list $kind $nf] }
}
set middle_half [expr {([llength $middle] - 1) / 2.0}]

set m1_units [row_units $m1_fingers $middle_half]
set m2_units [row_units $m2_fingers $middle_half]
set x [expr {-$middle_half * $pitch}]
foreach unit $middle {
    lappend m1_units [list $x {*}$unit]
    set x [expr {$x + $pitch}]
}

foreach u1 $m1_units {
    foreach u2 $m2_units {
        if {abs([lindex $u1 0] - [lindex $u2 0]) < 0.01 && [lindex $u1 1] in {p n}
                && [lindex $u2 1] in {p n} && [lindex $u1 1] ne [lindex $u2 1]} {
            error "M1 and M2 put opposite sides in the slot at x = [lindex $u1 0]"
        }
    }
}

set row_edge 0
foreach unit [concat $m1_units $m2_units] {
    set row_edge [expr {max($row_edge, abs([lindex $unit 0]) + 0.75)}]
}

# Column offsets and roles. "drain" is the outer pair of a two-finger unit
# (M1's drain, M2's source, the replica's drain), "source" the shared middle.
set columns(2) {{-0.48 drain} {0 source} {0.48 drain}}
set columns(1) {{-0.22 drain} {0.22 source}}
# gate pad offsets, top and bottom
set pad_x(2) {0.24 -0.24}
set pad_x(1) {0 0}

# wire plan of the transistor block, y in um
set track_bp {2.05 2.45}
set track_bn {2.75 3.15}
set bus_cp {3.45 4.45}
set bus_cn {4.75 5.75}
set track_vcas {6.05 6.45}
set bus_dp [list [expr {$y_m2 + 2.5}] [expr {$y_m2 + 5.5}]]
set bus_dn [list [expr {$y_m2 + 6.0}] [expr {$y_m2 + 9.0}]]
set bar_vss [list [expr {$y_m2 + 10.5}] [expr {$y_m2 + 11.5}]]
set bus_vss {-8.0 -3.0}

# Wire widths: a line carrying a whole side's peak drain current at P1dB
# (up to 20 mA, in low gain at the fast cold corners) is sized as if that
# peak were DC, at the kit's average limits of 2.8 mA/um for metal1 and
# metal2 and 6.8 mA/um for metal3 and metal4. A drain bus needs 2.9 um of
# metal4 (3 um drawn). The two sides peak half a period apart, so the vss
# bus carries about one side's peak, 2.9 um of metal3 (5 um drawn). Each
# finger has its own strap of under 1 mA.

# M1 row: input pair, replica and gainsel width, dummies, every finger
# M1's own 3 um one
set count 0
set iref_x {}
set replica_x {}
set sw_x {}
set gate_x(p) {}
set gate_x(n) {}
foreach unit $m1_units {
    lassign $unit x kind nf
    lassign [finger_span $finger_w] hw lo hi
    place u[incr count] $x 0 0 sky130::sky130_fd_pr__nfet_01v8 u$count w $finger_w l 0.15 nf $nf guard 0
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 0.595}] [expr {-$hw - 0.39}] [expr {$x + 0.595}] [expr {$hw + 0.39}]
        stack $x $lo -0.2 1 3
        rect m3 [expr {$x - 0.165}] [lindex $bus_vss 1] [expr {$x + 0.165}] -0.2
        continue
    }
    lassign $pad_x($nf) top_x bottom_x
    rect m1 [expr {$x + $bottom_x - 0.145}] [expr {-$hw - 0.5}] [expr {$x + $bottom_x + 0.145}] [expr {-$hw - 0.16}]
    if {$nf == 2} { poly_strap $x 0 $hw top }
    foreach column $columns($nf) {
        lassign $column dx role
        set cx [expr {$x + $dx}]
        if {$role eq "drain" && $kind in {p n}} {
            stack $cx 0.2 $hi 1 3
            rect m3 [expr {$cx - 0.165}] 0.17 [expr {$cx + 0.165}] [expr {$y_m2 - 0.17}]
            lassign [set bus_c$kind] b0 b1
            stack $cx [expr {$b0 + 0.15}] [expr {$b1 - 0.15}] 2 3
        } elseif {$role eq "drain"} {
            stack $cx 0.2 $hi 1 4
            lappend iref_x $cx
            if {$kind eq "replica"} { lappend replica_x $cx }
        } elseif {$kind eq "gainsel"} {
            stack $cx $lo -0.2 1 4
            lappend sw_x $cx
        } else {
            stack $cx $lo -0.2 1 3
            rect m3 [expr {$cx - 0.165}] [lindex $bus_vss 1] [expr {$cx + 0.165}] -0.2
        }
    }
    if {$kind in {p n}} {
        gate_stub [expr {$x + $top_x}] [expr {$hw + 0.16}] [set track_b$kind]
        lappend gate_x($kind) [expr {$x + $top_x}]
    } else {
        # diode: gate pad tied to the drain column beside it
        set dx [expr {$nf == 2 ? 0.48 : -0.22}]
        rect m1 [expr {$x + $dx - 0.13}] [expr {$hw - 0.05}] [expr {$x + $dx + 0.13}] [expr {$hw + 0.39}]
    }
}

# M2 row: cascodes and dummies, gates fed from below
lassign [finger_span $finger_w] hw lo hi
set vcas_x {}
foreach unit $m2_units {
    lassign $unit x kind nf
    place u[incr count] $x $y_m2 0 sky130::sky130_fd_pr__nfet_01v8 u$count w $finger_w l 0.15 nf $nf guard 0
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - 0.595}] [expr {$y_m2 - $hw - 0.39}] [expr {$x + 0.595}] [expr {$y_m2 + $hw + 0.39}]
        stack $x [expr {$y_m2 + 0.2}] [expr {$y_m2 + $hi}] 1 3
        rect m3 [expr {$x - 0.165}] [expr {$y_m2 + 0.2}] [expr {$x + 0.165}] [lindex $bar_vss 1]
        continue
    }
    lassign $pad_x($nf) top_x bottom_x
    rect m1 [expr {$x + $top_x - 0.145}] [expr {$y_m2 + $hw + 0.16}] [expr {$x + $top_x + 0.145}] [expr {$y_m2 + $hw + 0.5}]
    if {$nf == 2} { poly_strap $x $y_m2 $hw bottom }
    foreach column $columns($nf) {
        lassign $column dx role
        set cx [expr {$x + $dx}]
        if {$role eq "drain"} {
            stack $cx [expr {$y_m2 - $hi}] [expr {$y_m2 - 0.2}] 1 3
            lassign [set bus_c$kind] b0 b1
            rect m3 [expr {$cx - 0.165}] $b0 [expr {$cx + 0.165}] [expr {$y_m2 - 0.17}]
            stack $cx [expr {$b0 + 0.15}] [expr {$b1 - 0.15}] 2 3
        } else {
            stack $cx [expr {$y_m2 + 0.2}] [expr {$y_m2 + $hi}] 1 3
            lassign [set bus_d$kind] b0 b1
            rect m3 [expr {$cx - 0.165}] [expr {$y_m2 + 0.17}] [expr {$cx + 0.165}] [expr {$b1 - 0.1}]
            stack $cx [expr {$b0 + 0.2}] [expr {$b1 - 0.2}] 3 4
        }
    }
    gate_stub [expr {$x + $bottom_x}] [expr {$y_m2 - $hw - 0.16}] $track_vcas
    lappend vcas_x [expr {$x + $bottom_x}]
}

# gate tracks and cascode buses
set rail_x [expr {$row_edge + 1.0}]
set lo_p [expr {min(-$rail_x - 4.0, [tcl::mathfunc::min {*}$gate_x(p)] - 0.2)}]
rect m2 $lo_p [lindex $track_bp 0] [expr {[tcl::mathfunc::max {*}$gate_x(p)] + 0.2}] [lindex $track_bp 1]
label xpair_bp c m2
rect m2 [expr {[tcl::mathfunc::min {*}$gate_x(n)] - 0.2}] [lindex $track_bn 0] [expr {$rail_x + 4.0}] [lindex $track_bn 1]
label xpair_bn c m2
rect m2 -$row_edge [lindex $bus_cp 0] $row_edge [lindex $bus_cp 1]
label cp c m2
rect m2 -$row_edge [lindex $bus_cn 0] $row_edge [lindex $bus_cn 1]
label cn c m2
rect m2 [expr {[tcl::mathfunc::min {*}$vcas_x] - 0.2}] [lindex $track_vcas 0] [expr {$rail_x + 2.5}] [lindex $track_vcas 1]

# drain buses, out to the left (dp) and the right (dn)
set die_x [expr {$rail_x + 52.4}]
rect m4 -$die_x [lindex $bus_dp 0] $row_edge [lindex $bus_dp 1]
rect m4 -$row_edge [lindex $bus_dn 0] $die_x [lindex $bus_dn 1]
pin dp m4 [expr {-$die_x - 1}] [lindex $bus_dp 0] [expr {-$die_x + 2}] [lindex $bus_dp 1]
pin dn m4 [expr {$die_x - 2}] [lindex $bus_dn 0] [expr {$die_x + 1}] [lindex $bus_dn 1]

# vss: bus under M1, bar over the drain buses, rails at both ends
rect m3 [expr {-$rail_x - 0.5}] [lindex $bus_vss 0] [expr {$rail_x + 0.5}] [lindex $bus_vss 1]
rect m3 [expr {-$rail_x - 0.5}] [lindex $bar_vss 0] [expr {$rail_x + 0.5}] [lindex $bar_vss 1]
foreach x [list -$rail_x $rail_x] {
    rect m3 [expr {$x - 0.5}] [lindex $bus_vss 0] [expr {$x + 0.5}] [lindex $bar_vss 1]
}

# Taps under the vss bus and over M2 keep every device within the 15 um
# latch-up distance of one.
set y [expr {([lindex $bus_vss 0] + [lindex $bus_vss 1]) / 2.0}]
tap -$rail_x $rail_x $y
pad_stack [expr {-$rail_x + 0.25}] [expr {$y - 0.14}] [expr {$rail_x - 0.25}] [expr {$y + 0.14}] 3
set y [expr {$y_m2 + $hw + 0.9}]
tap [expr {-$rail_x - 0.4}] [expr {$rail_x + 0.4}] $y
foreach x [list -$rail_x $rail_x] {
    pad_stack [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}] 3
}

# Input networks, p on the left and n on the right: coupling MIM, the two
# gate stability resistors side by side, gate bias resistor
set y_cc -6
set y_rs -1.5
set y_rb -11
set y_vbias -42.5
foreach side {-1 1} name {p n} {
    set x_in [expr {$side * ($rail_x + 5.9)}]
    set x_out [expr {$side * ($rail_x + 13.5)}]
    place rs${name}1 $x_out $y_rs 0 sky130::sky130_fd_pr__res_high_po_5p73 rs${name}1 w 5.73 l $short_l
    place rs${name}2 $x_in $y_rs 0 sky130::sky130_fd_pr__res_high_po_5p73 rs${name}2 w 5.73 l $short_l
    set x0 [expr {min($x_in, $x_out) - 2.845}]
    set x1 [expr {max($x_in, $x_out) + 2.845}]

    # top pads to the gate track
    rect m1 $x0 [expr {$y_rs + 0.5}] $x1 [expr {$y_rs + 2.0}]
    set x [expr {$side * ($rail_x + 3.7)}]
    pad_stack [expr {$x - 0.3}] [expr {$y_rs + 0.9}] [expr {$x + 0.3}] [expr {$y_rs + 1.6}] 2
    rect m2 [expr {$x - 0.3}] [expr {$y_rs + 0.855}] [expr {$x + 0.3}] [lindex [set track_b$name] 1]

    # bottom pads to the MIM's bottom plate
    rect m1 $x0 [expr {$y_rs - 2.0}] $x1 [expr {$y_rs - 0.5}]
    label xpair_a$name c m1
    set x [expr {$side * ($rail_x + 15.6)}]
    set x_cc [expr {$side * ($rail_x + 35.0)}]
    pad_stack [expr {$x - 0.4}] [expr {$y_rs - 1.9}] [expr {$x + 0.4}] [expr {$y_rs - 0.6}] 3
    rect m3 [expr {min($x, $x_cc - $side * 15.5) - 0.4}] [expr {$y_rs - 1.93}] \
        [expr {max($x, $x_cc - $side * 15.5) + 0.4}] [expr {$y_rs - 0.57}]
    place cc$name $x_cc $y_cc [expr {$side > 0}] sky130::sky130_fd_pr__cap_mim_m3_1 cc$name w 30 l 30
    set x0 [expr {$side * ($die_x + 1)}]
    set x1 [expr {$x_cc + $side * 14.9}]
    pin g$name m4 [expr {min($x0, $x1)}] [expr {$y_cc - 3}] [expr {max($x0, $x1)}] [expr {$y_cc + 3}]

    # bias resistor, up to the bottom pads and down to vbias
    set x [expr {$side * ($rail_x + 9.7)}]
    place rb$name $x $y_rb 0 sky130::sky130_fd_pr__res_high_po_0p69 rb$name w 0.69 l 4
    rect m1 [expr {$x - 0.295}] [expr {$y_rb + 3.0}] [expr {$x + 0.295}] [expr {$y_rs - 1.0}]
    pad_stack [expr {$x - 0.2}] [expr {$y_rb - 3.9}] [expr {$x + 0.2}] [expr {$y_rb - 2.1}] 4
    rect m4 [expr {$x - 0.5}] $y_vbias [expr {$x + 0.5}] [expr {$y_rb - 2.1}]
}

# Bias: the replica filter MIMs either side, the filter resistor, power-down
# clamp and gainsel switch between them
set y_cf -24.5
set y_dev -13
set dev_hw 2.5
set x_rf [expr {[tcl::mathfunc::min {*}$replica_x] - 1.2}]
set rf_l 2
set rf_end [expr {$rf_l / 2.0 + 0.1}]
set x_mc 0.2
set x_ms 3.2
place cf1 -21 $y_cf 0 sky130::sky130_fd_pr__cap_mim_m3_1 cf1 w 28 l 28
place cf2 21 $y_cf 1 sky130::sky130_fd_pr__cap_mim_m3_1 cf2 w 28 l 28
foreach x {-21 21} {
    rect m3 [expr {$x - 9}] [expr {$y_cf + 14.0}] [expr {$x + 9}] [expr {[lindex $bus_vss 0] + 0.5}]
    rect m4 [expr {$x - 4}] $y_vbias [expr {$x + 4}] [expr {$y_cf - 13.5}]
}
pin vbias m4 [expr {-$rail_x - 10.2}] $y_vbias [expr {$rail_x + 10.2}] [expr {$y_vbias + 1}]
pin vss m3 -25 [expr {$y_vbias - 3.5}] -17 [expr {$y_cf - 13.9}]
place rf $x_rf $y_dev 0 sky130::sky130_fd_pr__res_high_po_0p35 rf w 0.35 l $rf_l
place xmc $x_mc $y_dev 0 sky130::sky130_fd_pr__nfet_01v8 xmc w 5 l 0.15 nf 1 guard 0
place xms $x_ms $y_dev 0 sky130::sky130_fd_pr__nfet_01v8 xms w 5 l 0.15 nf 2 guard 0

# iref: metal4 over the replica group, down to the filter resistor, out on metal2
rect m4 [expr {[tcl::mathfunc::min {*}$iref_x] - 0.165}] 0.15 [expr {[tcl::mathfunc::max {*}$iref_x] + 0.165}] 1.6
set x1 [expr {[tcl::mathfunc::max {*}$replica_x] + 0.165}]
rect m4 [expr {[tcl::mathfunc::min {*}$replica_x] - 0.165}] -9.6 $x1 1.6
rect m4 [expr {$x_rf - 0.2}] [expr {$y_dev + $rf_end + 1.3}] $x1 -9.0
pad_stack [expr {$x_rf - 0.16}] [expr {$y_dev + $rf_end}] [expr {$x_rf + 0.16}] [expr {$y_dev + $rf_end + 1.8}] 4
rect m2 [expr {$x_rf - 0.2}] [expr {$y_dev + $rf_end}] [expr {$x_rf + 1.54}] [expr {$y_dev + $rf_end + 0.6}]
pin iref m2 [expr {$x_rf + 1.26}] [expr {$y_vbias - 3.5}] [expr {$x_rf + 1.54}] [expr {$y_dev + $rf_end + 0.6}]

# filter resistor's vbias end
pad_stack [expr {$x_rf - 0.16}] [expr {$y_dev - $rf_end - 1.8}] [expr {$x_rf + 0.16}] [expr {$y_dev - $rf_end}] 4
rect m4 [expr {$x_rf - 0.4}] $y_vbias [expr {$x_rf + 0.4}] [expr {$y_dev - $rf_end}]

# sw: gainsel sources down to the switch's shared drain
foreach x $sw_x {
    rect m4 [expr {$x - 0.2}] -10.6 [expr {$x + 0.2}] -0.2
}
rect m4 [expr {[tcl::mathfunc::min {*}$sw_x] - 0.2}] -10.6 [expr {max($x_ms, [tcl::mathfunc::max {*}$sw_x]) + 0.2}] -10.0
label sw c m4
rect m4 [expr {$x_ms - 0.2}] [expr {$y_dev - $dev_hw}] [expr {$x_ms + 0.2}] -10.0
stack $x_ms [expr {$y_dev - $dev_hw + 0.01}] [expr {$y_dev - 0.2}] 1 4

# switch and clamp sources up to the vss bus, clamp drain down to vbias
foreach x [list [expr {$x_ms - 0.48}] [expr {$x_ms + 0.48}] [expr {$x_mc - 0.22}]] {
    stack $x [expr {$y_dev + 0.2}] [expr {$y_dev + $dev_hw - 0.01}] 1 3
    rect m3 [expr {$x - 0.165}] [expr {$y_dev + 0.2}] [expr {$x + 0.165}] [lindex $bus_vss 0]
}
stack [expr {$x_mc + 0.22}] [expr {$y_dev - $dev_hw + 0.01}] [expr {$y_dev - 0.2}] 1 4
rect m4 [expr {$x_mc + 0.02}] $y_vbias [expr {$x_mc + 0.42}] [expr {$y_dev - 0.2}]
poly_strap $x_ms $y_dev $dev_hw bottom
foreach x [list [expr {$x_ms + 0.24}] $x_mc] {
    rect m1 [expr {$x - 0.145}] [expr {$y_dev + $dev_hw + 0.16}] [expr {$x + 0.145}] [expr {$y_dev + $dev_hw + 0.5}]
}

# control gates down to their pins
foreach x [list [expr {$x_ms - 0.24}] $x_mc] name {lg pd} {
    set y [expr {$y_dev - $dev_hw - 0.16}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.8}] [expr {$x + 0.145}] $y
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.77}] [expr {$x + 0.13}] [expr {$y - 0.51}]
    pin $name m2 [expr {$x - 0.14}] [expr {$y_vbias - 3.5}] [expr {$x + 0.14}] [expr {$y - 0.48}]
}

# Supply: decoupling MIMs in two rows, damping resistors, the cascode gate
# divider and its MIM
set y_row_a 36.7
set y_row_b 70.2
set row_a {{-76 cdec1} {-43 cdec2}}
set row_b {{-49.5 cdec3} {-16.5 cdec4} {16.5 cdec5} {49.5 cdec6}}
foreach item [concat $row_a $row_b] {
    lassign $item x name
    set y [expr {$item in $row_a ? $y_row_a : $y_row_b}]
    place $name $x $y 0 sky130::sky130_fd_pr__cap_mim_m3_1 $name w 28 l 28
    # top plate up to the vdd bus above the row
    rect m4 [expr {$x - 4}] [expr {$y + 13.5}] [expr {$x + 4}] [expr {$y + 16.8}]
}
pin vdd m4 -64.5 85.5 64.5 88.0
foreach x {-33.6 32.4} {
    rect m4 $x 53.0 [expr {$x + 1.6}] 85.5
}

# dec: bottom plates chained in metal3
rect m3 -64 [expr {$y_row_a + 14.0}] -61.5 [expr {$y_row_b - 14.0}]
rect m3 -31 [expr {$y_row_a + 14.0}] -28.5 [expr {$y_row_b - 14.0}]
rect m3 -62 [expr {$y_row_a - 3}] -57 [expr {$y_row_a + 3}]
foreach item [lrange $row_b 0 end-1] {
    set x [expr {[lindex $item 0] + 14.5}]
    rect m3 $x [expr {$y_row_b - 3}] [expr {$x + 5}] [expr {$y_row_b + 3}]
}

# damping resistors: two rows of four, dec on the inner pads, vss outside
set n 0
foreach dy {-3.4 3.4} {
    foreach x {-11.4 -3.8 3.8 11.4} {
        incr n
        place rdec$n $x [expr {$y_row_a + $dy}] 0 sky130::sky130_fd_pr__res_high_po_5p73 rdec$n w 5.73 l $short_l
    }
}
rect m1 -14.245 [expr {$y_row_a - 1.7}] 14.245 [expr {$y_row_a + 1.7}]
pad_stack -14.0 [expr {$y_row_a - 0.6}] -13.2 [expr {$y_row_a + 0.6}] 3
rect m3 -28.5 [expr {$y_row_a - 0.63}] -13.17 [expr {$y_row_a + 0.63}]
foreach dy {-5.3 5.3} {
    rect m1 -14.245 [expr {$y_row_a + $dy - 0.6}] 14.245 [expr {$y_row_a + $dy + 0.6}]
    pad_stack 13.2 [expr {$y_row_a + $dy - 0.6}] 14.0 [expr {$y_row_a + $dy + 0.6}] 3
}
rect m3 13.17 [lindex $bar_vss 0] 14.03 [expr {$y_row_a + 5.93}]

# Cascode gate divider, a column right of the rows: rcas from the vdd bus,
# rcasb below it and xmcasb at its foot. Their junction is vcas, which comes
# up from M2's gate track and goes on to ccas.
set x_vcas [expr {$rail_x + 2.2}]
set x_rcas [expr {$x_vcas + 3.5}]
set x_divider [expr {$x_rcas + 2.4}]
set x_ccas [expr {$x_vcas + 23.6}]
set y_vcas 43.0
set rcas_l 2.5
set rcas_end [expr {$rcas_l / 2.0}]
set y_rcas [expr {$y_vcas + $rcas_end + 1.0}]
set y_rcasb 27.0
set y_mcasb 5.5
place rcas $x_rcas $y_rcas 0 sky130::sky130_fd_pr__res_high_po_0p35 rcas w 0.35 l $rcas_l
place rcasb $x_divider $y_rcasb 0 sky130::sky130_fd_pr__res_high_po_0p35 rcasb w 0.35 l 30
place xmcasb $x_divider $y_mcasb 0 sky130::sky130_fd_pr__nfet_01v8 xmcasb w 5 l 0.15 nf 2 guard 0
place ccas $x_ccas $y_row_a 0 sky130::sky130_fd_pr__cap_mim_m3_1 ccas w 30 l 30

# vcas: gate track to both inner ends, on to ccas
rect m2 [expr {$x_vcas - 0.3}] [lindex $track_vcas 0] [expr {$x_vcas + 0.3}] [expr {$y_vcas + 0.3}]
rect m2 [expr {$x_vcas - 0.3}] [expr {$y_vcas - 0.3}] [expr {$x_divider + 0.2}] [expr {$y_vcas + 0.3}]
pad_stack [expr {$x_rcas - 0.16}] [expr {$y_rcas - $rcas_end - 1.9}] [expr {$x_rcas + 0.16}] [expr {$y_rcas - $rcas_end - 0.1}] 2
pad_stack [expr {$x_divider - 0.16}] [expr {$y_rcasb + 15.1}] [expr {$x_divider + 0.16}] [expr {$y_rcasb + 16.9}] 4
rect m4 [expr {$x_divider - 0.19}] [expr {$y_rcasb + 15.07}] [expr {$x_ccas - 14.5}] [expr {$y_rcasb + 16.93}]

# rcas top end to the vdd bus
pad_stack [expr {$x_rcas - 0.16}] [expr {$y_rcas + $rcas_end + 0.1}] [expr {$x_rcas + 0.16}] [expr {$y_rcas + $rcas_end + 1.9}] 4
rect m4 [expr {$x_rcas - 0.4}] [expr {$y_rcas + $rcas_end + 0.1}] [expr {$x_rcas + 0.4}] 55.0
rect m4 -80 53.0 [expr {$x_rcas + 0.4}] 55.0

# casb: xmcasb's drain, the middle column, up to rcasb's lower end
stack $x_divider [expr {$y_mcasb + 0.2}] [expr {$y_mcasb + 2.49}] 1 2
pad_stack [expr {$x_divider - 0.16}] [expr {$y_rcasb - 16.9}] [expr {$x_divider + 0.16}] [expr {$y_rcasb - 15.1}] 2
rect m2 [expr {$x_divider - 0.14}] [expr {$y_mcasb + 0.2}] [expr {$x_divider + 0.14}] [expr {$y_rcasb - 15.1}]
label casb c m2

# xmcasb sources up to the vss bar
foreach x [list [expr {$x_divider - 0.48}] [expr {$x_divider + 0.48}]] {
    stack $x [expr {$y_mcasb + 0.2}] [expr {$y_mcasb + 2.49}] 1 3
    rect m3 [expr {$x - 0.165}] [expr {$y_mcasb + 0.2}] [expr {$x + 0.165}] [lindex $bar_vss 1]
}

# xmcasb gate straight down to the vbias pin. The unused top gate pad is
# grown to the metal1 minimum area.
poly_strap $x_divider $y_mcasb 2.5 bottom
rect m1 [expr {$x_divider + 0.095}] [expr {$y_mcasb + 2.66}] [expr {$x_divider + 0.385}] [expr {$y_mcasb + 3.0}]
set x [expr {$x_divider - 0.24}]
set y [expr {$y_mcasb - 2.66}]
rect m1 [expr {$x - 0.145}] [expr {$y - 0.8}] [expr {$x + 0.145}] $y
pad_stack [expr {$x - 0.17}] [expr {$y - 1.5}] [expr {$x + 0.17}] [expr {$y - 0.8}] 4
rect m4 [expr {$x - 0.2}] $y_vbias [expr {$x + 0.2}] [expr {$y - 0.8}]

# ccas bottom plate to the vss bar
rect m3 [expr {$rail_x + 0.5}] [lindex $bar_vss 0] [expr {$x_ccas - 7}] [lindex $bar_vss 1]
rect m3 [expr {$x_ccas - 12}] [lindex $bar_vss 0] [expr {$x_ccas - 7}] [expr {$y_row_a - 14.8}]

# Input capacitor: two halves in antiparallel, stacked on the axis above the
# cascode row, so that each gate has one top and one bottom plate. The upper
# half has its top plate on the left and the lower one, mirrored, on the
# right, so both plates of a gate are on its own side and each gate reaches
# them on a metal4 spine without crossing the other. The spines are fed by
# metal5 bridges that are mirror images: up from the coupling MIM's top plate,
# across their own side's drain bus, then in above the vss bar. The bar runs
# out to ccas beside the gn bridge, so it is drawn as far out on the gp side.
#
# The bridges run 2.6 um above the dn bus, not on the bar: at 1.2 um the bus
# coupled 1.4 fF into gp against 0.1 fF from dp into gn. Each drops onto its
# coupling MIM just above the plate contacts, because a via4 over them breaks
# Magic's MIM contact width rule.
set cin_w 11.8
set cin_l 3.2
set y_cin_upper 28.0
set y_cin_lower 23.2
set y_bridge 21.1
set y_drop [expr {$y_cc + 15.8}]
set x_drop [expr {$rail_x + 22.6}]
place cin1 0 $y_cin_upper 0 sky130::sky130_fd_pr__cap_mim_m3_1 cin1 w $cin_w l $cin_l
place cin2 0 $y_cin_lower 1 sky130::sky130_fd_pr__cap_mim_m3_1 cin2 w $cin_w l $cin_l
rect m3 [expr {-$x_ccas + 7}] [lindex $bar_vss 0] [expr {-$rail_x - 0.5}] [lindex $bar_vss 1]
foreach side {-1 1} {
    # the generator's bottom plate strip starts 0.43 um out from the capacitor
    set x_spine [expr {$side * ($cin_w / 2 + 0.43)}]
    set x_outer [expr {$side * ($cin_w / 2 + 4.3)}]
    set x_near [expr {$side * ($cin_w / 2 + 2.7)}]
    set x_far [expr {$side * $x_drop}]
    rect m4 [expr {min($x_spine, $x_outer)}] [expr {$y_bridge - 0.8}] [expr {max($x_spine, $x_outer)}] [expr {$y_cin_upper + 1.4}]
    rect m4 [expr {$x_far - 0.8}] [expr {$y_drop - 1.1}] [expr {$x_far + 0.8}] [expr {$y_drop + 0.7}]
    rect m5 [expr {min($x_near, $x_far) - 0.8}] [expr {$y_bridge - 0.8}] [expr {max($x_near, $x_far) + 0.8}] [expr {$y_bridge + 0.8}]
    rect m5 [expr {$x_far - 0.8}] [expr {$y_drop - 0.8}] [expr {$x_far + 0.8}] $y_bridge
    foreach x [list $x_near $x_far] y [list $y_bridge $y_drop] {
        rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}

# Magic reports shapes that it cannot write, such as a via too small for a
# cut, as feedback; a GDS with such a hole is not kept, nor its LEF.
gds write $out
if {[feedback count] > 0} {
    file delete $out
    puts stderr "cutsail_core: [feedback count] shapes could not be written, no GDS"
} else {
    lef write $lef -hide
}
quit -noprompt
