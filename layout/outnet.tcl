# Cutsail output network, drawn with the sky130A device generators

# device sizes, in um
set cap_w 21
set cap_l 21
set tune_w 12.5
set tune_l 2.0
set shunt_w 1.41
set shunt_l 2
set center_w 5.73
set center_count 3

# As in the core, the 5.73 um resistors are 0.51 um long: at 0.5 um Magic's
# full rules fail them (P+ poly.1a).
set center_l 0.51

# Wire widths, sized like the core's: a drain or output line carries a side's
# 20 mA peak as if it were DC, 2.9 um of metal3 or metal4 at 6.8 mA/um. The
# center-tap lead carries both sides' DC, about 8 mA at the linearity drive
# and more past it, and gets the same width.
set drain_wire 4
set out_wire 4
set center_wire 4

# placement, from the capacitor's size
set center_pitch 7.6
set x_cap [expr {$cap_w / 2.0 + 6}]
set x_shunt [expr {$x_cap + 6}]
set edge_x [expr {$x_cap + $cap_w / 2.0 + 3}]
set y_center [expr {$cap_l / 2.0 + 6}]
set y_shunt [expr {-$cap_l / 2.0 - 5}]
set y_tap [expr {$y_shunt - 6}]
set y_bottom [expr {$y_tap - 3}]
set out [file join build layout outnet]

file mkdir [file dirname $out]
drc off
units internal
snap internal
cellname rename (UNNAMED) outnet

# the kit draws each resistor width with its own generator
proc resistor {w} {
    return sky130::sky130_fd_pr__res_high_po_[string map {. p} $w]
}

# drawing helpers, in um
proc rect {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {expr {round($v * 200)}}]
    paint $layer
}

# A pin's label is made a port while the box is still on its shape, so that
# the LEF gets the pin. The order is the subcircuit's.
set ports {dp dn ct outp outn vdd vss}

# LEF direction and use of each port. ct is the feed spiral's center tap,
# fed from vdd through the center-tap resistor.
set port_kind {
    dp {input analog} dn {input analog} ct {output power} outp {output analog}
    outn {output analog} vdd {inout power} vss {inout ground}
}

proc pin {text layer x0 y0 x1 y1} {
    global ports port_kind
    rect $layer $x0 $y0 $x1 $y1
    label $text c $layer
    port make [expr {[lsearch -exact $ports $text] + 1}]
    lassign [dict get $port_kind $text] class use
    port class $class
    port use $use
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

# via stack from metal1 on a wide pad, cuts in the box given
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

# Center tap on the axis: the resistors side by side, vdd on their top pads,
# ct on their bottom pads and down between the two capacitors
set half_bank [expr {($center_count - 1) / 2.0 * $center_pitch}]
for {set n 0} {$n < $center_count} {incr n} {
    set x [expr {$n * $center_pitch - $half_bank}]
    place rct[expr {$n + 1}] $x $y_center 0 [resistor $center_w] rct[expr {$n + 1}] w $center_w l $center_l
}
set x0 [expr {-$half_bank - $center_w / 2.0 + 0.265}]
set x1 [expr {$half_bank + $center_w / 2.0 - 0.265}]
set pad [expr {$center_l / 2.0 + 0.15}]
pad_stack $x0 [expr {$y_center + $pad}] $x1 [expr {$y_center + $pad + 1.7}] 4
pad_stack $x0 [expr {$y_center - $pad - 1.7}] $x1 [expr {$y_center - $pad}] 4
set half [expr {$center_wire / 2.0}]
pin vdd m4 $x0 [expr {$y_center + $pad - 0.03}] $x1 [expr {$y_center + $pad - 0.03 + $center_wire}]
rect m4 -$half [expr {-$cap_l / 2.0}] $half [expr {$y_center - $pad + 0.03}]
pin ct m4 -$half [expr {-$cap_l / 2.0}] $half 0

# Sides, dp on the left and dn on the right, mirrored: the coupling MIM with
# its top plate on the drain and its bottom plate contact towards the axis,
# the output down from the bottom plate on metal3, and the shunt beside it
foreach side {-1 1} drain {dp dn} output {outp outn} name {p n} {
    set x [expr {$side * $x_cap}]
    place co$name $x 0 [expr {$side > 0}] sky130::sky130_fd_pr__cap_mim_m3_1 co$name w $cap_w l $cap_l

    set x0 [expr {$side * $edge_x}]
    set x1 [expr {$side * ($x_cap + $cap_w / 2.0 - 1)}]
    set half [expr {$drain_wire / 2.0}]
    pin $drain m4 [expr {min($x0, $x1)}] -$half [expr {max($x0, $x1)}] $half

    set half [expr {$out_wire / 2.0}]
    set xs [expr {$side * $x_shunt}]
    rect m3 [expr {$x - $half}] $y_bottom [expr {$x + $half}] [expr {-$cap_l / 2.0}]
    pin $output m3 [expr {$x - $half}] $y_bottom [expr {$x + $half}] [expr {$y_bottom + $out_wire}]

    place rsh$name $xs $y_shunt 0 [resistor $shunt_w] rsh$name w $shunt_w l $shunt_l
    set top [expr {$y_shunt + $shunt_l / 2.0}]
    set pad [expr {$shunt_w / 2.0 - 0.205}]
    pad_stack [expr {$xs - $pad}] [expr {$top + 0.1}] [expr {$xs + $pad}] [expr {$top + 1.9}] 3
    rect m3 [expr {min($xs - $pad - 0.03, $x)}] [expr {$top + 0.07}] [expr {max($xs + $pad + 0.03, $x)}] [expr {-$cap_l / 2.0}]

    # shunt's lower pad down to the tap strip
    set pad [expr {$shunt_w / 2.0 - 0.05}]
    rect m1 [expr {$xs - $pad}] $y_tap [expr {$xs + $pad}] [expr {$y_shunt - $shunt_l / 2.0 - 0.2}]
}

# Drain tuning capacitor: two halves in antiparallel, stacked on the axis
# under the output capacitors, where the center-tap lead has ended. As in
# the core's input capacitor, the upper half has its top plate reached from
# the left and the lower one, mirrored, from the right, so each drain has one
# top and one bottom plate on its own side.
#
# The halves are drawn wide and low. Each side's metal4 spine then lies under
# its output capacitor's top plate and goes straight up into it, and the pair
# keeps the kit's 1.2 um spacing between MIM bottom plates (1.3 um drawn) to
# the output capacitors and to the vss pad without moving the tap.
set y_tune_upper [expr {-$cap_l / 2.0 - 1.7 - $tune_l / 2.0}]
set y_tune_lower [expr {$y_tune_upper - $tune_l - 1.7}]
place cdp 0 $y_tune_upper 0 sky130::sky130_fd_pr__cap_mim_m3_1 cdp w $tune_w l $tune_l
place cdn 0 $y_tune_lower 1 sky130::sky130_fd_pr__cap_mim_m3_1 cdn w $tune_w l $tune_l
foreach side {-1 1} {
    # the generator's bottom plate strip starts 0.43 um out from the capacitor
    set x0 [expr {$side * ($tune_w / 2.0 + 0.43)}]
    set x1 [expr {$side * ($tune_w / 2.0 + 2.43)}]
    rect m4 [expr {min($x0, $x1)}] [expr {$y_tune_lower - $tune_l / 2.0 - 0.14}] \
        [expr {max($x0, $x1)}] [expr {-$cap_l / 2.0 + 0.5}]
}

# vss: tap strip under the shunts, up to metal3 in the middle
tap [expr {-$edge_x + 1}] [expr {$edge_x - 1}] $y_tap
pad_stack -1.8 [expr {$y_tap - 0.14}] 1.8 [expr {$y_tap + 0.14}] 3
pin vss m3 -2 $y_bottom 2 [expr {$y_tap + 0.17}]

# Magic reports shapes that it cannot write, such as a via too small for a
# cut, as feedback; a GDS with such a hole is not kept.
gds write $out.gds
if {[feedback count] > 0} {
    file delete $out.gds
    puts stderr "outnet: [feedback count] shapes could not be written, no GDS"
    quit -noprompt
}
lef write $out.lef -hide
quit -noprompt
