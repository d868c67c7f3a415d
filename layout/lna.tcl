# LNA layout

# Device sizes
set core_w 2.0
set core_l 0.15
set core_nf 125
set ref_w 1.72
set mute_n_w 0.5
set mute_p_w 1.0
set pull_w 2.0
set feed_l 19.11
set upper_l 19.11
set lower_l 69.29
set shunt_l 1.26
set block_c 54.62
set ce_c 12.09
set tank_c 29.2
set cg_c 31.47
set ref_c 22.21

# Generator geometry, measured on the kit's nfet_01v8, res_high_po and cap_mim_m3_1 cells
set pitch 0.48
set single_sd 0.22
set pad_near 0.16
set ring_rail 1.785
set ring_half 0.085
set res_head 1.0
set cap_plate_x 0.93

# Floorplan
set core_x 40.0
set m1_y 6.0
set m2_y [expr {$m1_y + 2 * $ring_rail}]
set c1_x -30.0
set c2_x 20.0
set c2_y -4.0
set c3_x 55.0
set c3_y 28.0
set c4_x 60.0
set c4_y -26.0
set c5_x 18.0
set c5_y -24.0
set r1_x 3.0
set m3_x 3.0
set m3_y -20.0
set r2_x 76.0
set r2_y 24.0
set r3_x 84.0
set r4_y -44.0
set m5_x 82.0
set mute_x 86.8
set m6_y 6.0
set trunk_y -46.25
set out_x 60.0
set cg_x 80.0
set cg_y 10.6

snap internal
units internal
load lna

source [file join [file dirname [info script]] draw.tcl]

# Paint the landing pads first, then the cut, so the contact is not overwritten
proc via {level x y} {
    switch $level {
        1 { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
        2 { square metal2 $x $y 0.37; square metal3 $x $y 0.5; square via2 $x $y 0.28 }
        3 { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.32 }
    }
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# Place a generated device with its own origin at (x, y) in microns
proc place {type name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set def [instance list celldef $name]
    load $def
    set fixed [property FIXED_BBOX]
    load lna
    select cell $name
    move e [expr {[i $x] + [lindex $fixed 0]}]i
    move n [expr {[i $y] + [lindex $fixed 1]}]i
    select clear
}

# Turn a generated resistor on its side, keeping its origin at (x, y)
proc turn {name x y} {
    select cell $name
    rotate 90
    select cell $name
    set bounds [box values]
    set dx [expr {[i $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[i $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# Mirror a MIM cell so that its bottom-plate via3 column faces away from the top-plate feed
proc mirror {name} {
    select cell $name
    sideways
    select clear
}

proc port_label {name layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
    port make
}

# Place the devices
set nfet sky130_fd_pr__nfet_01v8
place $nfet M1 $core_x $m1_y w $core_w l $core_l nf $core_nf topc 1 botc 1 guard 1
place $nfet M2 $core_x $m2_y w $core_w l $core_l nf $core_nf topc 1 botc 1 guard 1
place $nfet M3 $m3_x $m3_y w $ref_w l $core_l nf 1
place $nfet M4 $mute_x 0.0 w $mute_n_w l $core_l nf 1
place $nfet M6 $mute_x $m6_y w $pull_w l $core_l nf 1
place sky130_fd_pr__pfet_01v8 M5 $m5_x 0.0 w $mute_p_w l $core_l nf 1

set feed_y [expr {$m1_y - $feed_l / 2.0 - $res_head}]
set r3_y [expr {$cg_y + $upper_l / 2.0 + $res_head}]
set r4_x [expr {$cg_x - $lower_l / 2.0 - $res_head}]
place sky130_fd_pr__res_high_po_0p35 R1 $r1_x $feed_y l $feed_l
place sky130_fd_pr__res_high_po_0p35 R3 $r3_x $r3_y l $upper_l
place sky130_fd_pr__res_high_po_0p35 R4 $r4_x $r4_y l $lower_l
turn R4 $r4_x $r4_y
place sky130_fd_pr__res_high_po_5p73 R2 $r2_x $r2_y l $shunt_l

set mim sky130_fd_pr__cap_mim_m3_1
place $mim C1 $c1_x $m1_y w $block_c l $block_c wmax 60 lmax 60
place $mim C2 $c2_x $c2_y w $ce_c l $ce_c
place $mim C3 $c3_x $c3_y w $tank_c l $tank_c
place $mim C4 $c4_x $c4_y w $cg_c l $cg_c wmax 40 lmax 40
place $mim C5 $c5_x $c5_y w $ref_c l $ref_c
mirror C1
mirror C3
mirror C4

# Wire the core strips, even ones to the M1 source and the M2 drain
set half_span [expr {$core_nf * $pitch / 2.0}]
set core_left [expr {$core_x - $half_span}]
set core_right [expr {$core_x + $half_span}]
for {set strip 0} {$strip <= $core_nf} {incr strip} {
    set x [expr {$core_left + $strip * $pitch}]
    if {$strip % 2 == 0} {
        via 1 $x [expr {$m1_y - 0.6}]
        via 1 $x [expr {$m2_y + 0.6}]
    } else {
        via 1 $x [expr {$m1_y + 0.6}]
        via 1 $x [expr {$m2_y - 0.6}]
        rect metal2 [expr {$x - 0.13}] [expr {$m1_y + 0.35}] [expr {$x + 0.13}] [expr {$m2_y - 0.35}]
    }
}

# Join the mid, source and drain buses
rect metal2 [expr {$core_left - 0.2}] [expr {$m1_y + $ring_rail - 0.25}] [expr {$core_right + 0.2}] [expr {$m1_y + $ring_rail + 0.25}]
rect metal2 [expr {$core_left - 0.2}] [expr {$m1_y - 0.95}] [expr {$core_right + 0.2}] [expr {$m1_y - 0.25}]
rect metal2 [expr {$core_left - 0.2}] [expr {$m2_y + 0.25}] [expr {$core_right + 0.2}] [expr {$m2_y + 0.95}]

# Join the gate contacts, which the kit's generator alternates between the finger ends
set gate_top [expr {$half_span - $pitch - 0.5 * $pitch + 0.145}]
set gate_bottom [expr {$half_span - 0.5 * $pitch + 0.145}]
set gate_edge [expr {$core_left - 3.0}]
set cg_edge [expr {$core_right + 3.0}]
foreach {y x_right} [list [expr {$m1_y + 1.16}] [expr {$core_x + $gate_top}] \
        [expr {$m1_y - 1.39}] [expr {$core_x + $gate_bottom}]] {
    rect metal1 $gate_edge $y $x_right [expr {$y + 0.23}]
}
rect metal1 $gate_edge [expr {$m1_y - 1.39}] [expr {$gate_edge + 0.4}] [expr {$m1_y + 1.39}]
foreach {y x_left} [list [expr {$m2_y + 1.16}] [expr {$core_x - $gate_top}] \
        [expr {$m2_y - 1.39}] [expr {$core_x - $gate_bottom}]] {
    rect metal1 $x_left $y $cg_edge [expr {$y + 0.23}]
}
rect metal1 [expr {$cg_edge - 0.4}] [expr {$m2_y - 1.39}] $cg_edge [expr {$m2_y + 1.39}]

# Tie the substrate on the bottom rail of M1
set rail_y [expr {$m1_y - $ring_rail}]
rect viali [expr {$core_left + 1.0}] [expr {$rail_y - $ring_half}] [expr {$core_right - 1.0}] [expr {$rail_y + $ring_half}]
rect metal1 [expr {$core_left + 0.97}] [expr {$rail_y - 0.145}] [expr {$core_right - 0.97}] [expr {$rail_y + 0.145}]

# Route the gate to R1, Ce and the DC block
set gate_x [expr {$gate_edge - 1.0}]
rect metal1 [expr {$r1_x - 0.125}] [expr {$m1_y - 0.25}] [expr {$gate_edge + 0.4}] [expr {$m1_y + 0.25}]
stack $gate_x $m1_y 1 4
rect metal4 [expr {$gate_x - 0.25}] -0.5 [expr {$gate_x + 0.25}] [expr {$m1_y + 0.25}]
rect metal4 [expr {$gate_x - 0.25}] -0.5 [expr {$c2_x - $ce_c / 2.0}] 0.5
rect metal4 [expr {$c1_x + $block_c / 2.0 - 1.0}] [expr {$m1_y - 0.25}] [expr {$gate_x + 0.25}] [expr {$m1_y + 0.25}]

# Route the source bus to Ce
set src_y [expr {$m1_y - 0.6}]
rect metal3 [expr {$c2_x - 2.0}] [expr {$c2_y + $ce_c / 2.0 + 0.1}] [expr {$c2_x + 2.0}] [expr {$src_y + 0.25}]
foreach dx {-1.6 -0.8 0.0 0.8 1.6} {
    via 2 [expr {$c2_x + $dx}] $src_y
}

# Feed the bias through R1 to M3 and C5
set r1_low [expr {$feed_y - $feed_l / 2.0 - $res_head}]
set ibias_y [expr {$r1_low - 1.0}]
rect metal1 [expr {$r1_x - 0.125}] [expr {$r1_low}] [expr {$r1_x + 0.125}] [expr {$m3_y + $ref_w / 2.0 + $pad_near}]
rect metal1 [expr {$m3_x + $single_sd - 0.115}] [expr {$m3_y + $ref_w / 2.0 - 0.06}] [expr {$m3_x + $single_sd + 0.125}] [expr {$m3_y + $ref_w / 2.0 + 0.34}]
set ibias_x [expr {$r1_x + 1.3}]
rect metal1 [expr {$r1_x - 0.125}] [expr {$ibias_y - 0.25}] [expr {$ibias_x + 0.25}] [expr {$ibias_y + 0.25}]
stack $ibias_x $ibias_y 1 4
rect metal4 [expr {$ibias_x - 0.25}] [expr {$ibias_y - 0.25}] [expr {$c5_x - $ref_c / 2.0 + 0.5}] [expr {$ibias_y + 0.25}]

# Return the M3 source to C5
set ref_src_y [expr {$m3_y - 0.4}]
via 1 [expr {$m3_x - $single_sd}] $ref_src_y
rect metal2 [expr {$m3_x - $single_sd - 0.16}] [expr {$ref_src_y - 0.16}] [expr {$c5_x - $ref_c / 2.0 - 1.2}] [expr {$ref_src_y + 0.16}]
rect metal3 [expr {$c5_x - $ref_c / 2.0 - 1.6}] [expr {$ref_src_y - 0.5}] [expr {$c5_x - $ref_c / 2.0}] [expr {$ref_src_y + 0.5}]
via 2 [expr {$c5_x - $ref_c / 2.0 - 1.4}] $ref_src_y

# Route the output to the tank
set out_y [expr {$m2_y + 0.6}]
stack $out_x $out_y 2 4
rect metal4 [expr {$out_x - 0.25}] $out_y [expr {$out_x + 0.25}] [expr {$c3_y - $tank_c / 2.0 + 1.0}]
set r2_low [expr {$r2_y - $shunt_l / 2.0 - $res_head}]
set r2_high [expr {$r2_y + $shunt_l / 2.0 + $res_head}]
stack $r2_x $r2_low 1 4
rect metal4 [expr {$c3_x + $tank_c / 2.0 - 1.0}] [expr {$r2_low - 0.25}] [expr {$r2_x + 0.25}] [expr {$r2_low + 0.25}]

# Feed the supply to the tank, R3 and M5
set plate_right [expr {$c3_x + $tank_c / 2.0 + $cap_plate_x}]
stack $r2_x $r2_high 1 3
rect metal3 [expr {$plate_right - 0.2}] [expr {$r2_high - 0.25}] [expr {$m5_x - 0.4}] [expr {$r2_high + 0.25}]
set r3_high [expr {$r3_y + $upper_l / 2.0 + $res_head}]
stack $r3_x $r3_high 1 3
rect metal3 [expr {$plate_right - 0.2}] [expr {$r3_high - 0.25}] [expr {$r3_x + 0.25}] [expr {$r3_high + 0.25}]
set vdd_x [expr {$m5_x - 0.65}]
rect viali [expr {$m5_x - 0.875}] -0.2 [expr {$m5_x - 0.705}] 0.2
rect metal1 [expr {$m5_x - 0.905}] -0.3 [expr {$m5_x - $single_sd + 0.115}] 0.3
via 1 $vdd_x 0.0
rect metal2 [expr {$vdd_x - 0.15}] 0.0 [expr {$vdd_x + 0.15}] $r2_high
via 2 $vdd_x $r2_high

# Route the cascode gate to the divider, M6 and C4
rect metal1 [expr {$cg_edge - 0.4}] [expr {$cg_y - 0.2}] [expr {$mute_x + 0.2}] [expr {$cg_y + 0.2}]
stack $cg_x $cg_y 1 4
stack $cg_x $r4_y 1 4
rect metal4 [expr {$cg_x - 0.25}] [expr {$r4_y - 0.25}] [expr {$cg_x + 0.25}] [expr {$cg_y + 0.25}]
rect metal4 [expr {$c4_x + $cg_c / 2.0 - 2.0}] [expr {$c4_y + $cg_c / 2.0 - 2.0}] [expr {$cg_x + 0.25}] [expr {$c4_y + $cg_c / 2.0 - 1.0}]
set pull_d [expr {$mute_x - $single_sd}]
set pull_s [expr {$mute_x + $single_sd}]
via 1 $pull_d [expr {$m6_y + 0.5}]
rect metal2 [expr {$pull_d - 0.16}] [expr {$m6_y + 0.5}] [expr {$pull_d + 0.16}] $cg_y
via 1 $pull_d $cg_y

# Wire the mute inverter to M6
set on_y [expr {-$mute_p_w / 2.0 - $pad_near - 0.23 / 2.0}]
rect metal1 [expr {$m5_x - 0.145}] [expr {$on_y - 0.115}] [expr {$mute_x + 0.145}] [expr {$on_y + 0.115}]
rect metal1 [expr {$mute_x - 0.145}] [expr {$on_y - 0.115}] [expr {$mute_x + 0.145}] [expr {-$mute_n_w / 2.0 - $pad_near}]
via 1 [expr {$m5_x + $single_sd}] 0.2
via 1 $pull_d 0.0
rect metal2 [expr {$m5_x + $single_sd - 0.16}] 0.04 [expr {$pull_d + 0.16}] 0.36
set mute_gate_y [expr {$m6_y - $pull_w / 2.0 - $pad_near - 0.22}]
rect metal1 [expr {$mute_x - 0.16}] [expr {$mute_gate_y - 0.22}] [expr {$mute_x + 0.16}] [expr {$m6_y - $pull_w / 2.0 - $pad_near}]
via 1 $mute_x $mute_gate_y
rect metal2 [expr {$pull_d - 0.16}] -0.16 [expr {$pull_d + 0.16}] [expr {$mute_gate_y + 0.16}]
rect metal2 [expr {$pull_d - 0.16}] [expr {$mute_gate_y - 0.16}] [expr {$mute_x + 0.16}] [expr {$mute_gate_y + 0.16}]

# Widen the unused gate pads to the metal1 minimum area
foreach {x y1 y2} [list $m3_x [expr {$m3_y - $ref_w / 2.0 - 0.16}] [expr {$m3_y - $ref_w / 2.0 - 0.55}] \
        $mute_x [expr {$m6_y + $pull_w / 2.0 + 0.16}] [expr {$m6_y + $pull_w / 2.0 + 0.55}] \
        $mute_x [expr {$mute_n_w / 2.0 + 0.16}] [expr {$mute_n_w / 2.0 + 0.55}] \
        $m5_x 0.705 1.05] {
    rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
}

# Run the ground trunk
set drop_x [expr {$mute_x + 0.95}]
rect metal1 [expr {$pull_s - 0.115}] -0.25 [expr {$drop_x + 0.16}] 0.25
rect metal1 [expr {$pull_s - 0.115}] [expr {$m6_y - 0.3}] [expr {$drop_x + 0.16}] [expr {$m6_y + 0.3}]
via 1 $drop_x 0.0
via 1 $drop_x $m6_y
rect metal2 [expr {$drop_x - 0.16}] [expr {$trunk_y - 0.25}] [expr {$drop_x + 0.16}] $m6_y
set r4_low [expr {$r4_x - $lower_l / 2.0 - $res_head}]
via 1 $r4_low $r4_y
rect metal2 [expr {$r4_low - 0.16}] [expr {$trunk_y - 0.25}] [expr {$r4_low + 0.16}] $r4_y
set tie_x [expr {$core_left + 1.5}]
via 1 $tie_x $rail_y
rect metal2 [expr {$tie_x - 0.16}] [expr {$trunk_y - 0.25}] [expr {$tie_x + 0.16}] $rail_y
rect metal2 [expr {min($tie_x, $r4_low) - 0.16}] [expr {$trunk_y - 0.25}] [expr {$drop_x + 0.16}] [expr {$trunk_y + 0.25}]
foreach {x y} [list [expr {$c5_x - 3.0}] [expr {$c5_y - $ref_c / 2.0}] $c4_x [expr {$c4_y - $cg_c / 2.0}]] {
    rect metal3 [expr {$x - 0.5}] [expr {$trunk_y - 0.25}] [expr {$x + 0.5}] [expr {$y - 0.1}]
    via 2 $x $trunk_y
}

# Label the ports
port_label vdd metal3 [expr {$r3_x - 2.0}] $r3_high
port_label vss metal2 $r4_x $trunk_y
square metal3 [expr {$c1_x - $block_c / 2.0}] $m1_y 1.0
port_label in metal3 [expr {$c1_x - $block_c / 2.0}] $m1_y
port_label src metal2 $core_x [expr {$m1_y - 0.6}]
port_label out metal2 $core_x $out_y
port_label ibias metal1 [expr {$r1_x}] $ibias_y
port_label lna_on metal1 [expr {($m5_x + $mute_x) / 2.0}] $on_y

# Check and write
select top cell
drc check
drc catchup
puts "lna: [drc list count total] DRC errors in Magic"
gds write lna.gds
puts "lna: wrote lna.gds"
quit -noprompt
