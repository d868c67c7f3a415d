# Mixer layout

# Set device sizes (um)
set load_w 5.73
set load_l 14.19
set feed_w 0.35
set feed_l 20
set finger_w 5
set gate_l 0.15
set gm_fingers 8
set ref_w 1
set feed_switch_w 1
set feed_switch_p_w 4
set pull_down_w 0.42
set inverter_n_w 0.42
set inverter_p_w 0.84
set rf_cap 22
set if_cap_w 25
set if_cap_l 26.5

# Order the switch fingers from left to right: A is M2 (lo_p, if_n), B is M3 (lo_n, if_p), D a dummy on tail
set switch_pattern {D A A B B B B A A D}

# Set the generator's finger pitch, wire width and via sizes (um)
set pitch 0.48
set bus 0.4
set via1_size 0.26
set via2_size 0.28
set via3_size 0.32

# Place device centres (um)
set switch_y 0
set gm_y -12
set load_x 6
set load_y [expr {14 + $load_l / 2.0}]
set feed_x -8
set feed_y -9
set ref_x -8
set ref_y 6
set feed_switch_x -4.6
set feed_switch_y 8
set feed_switch_p_x -12.5
set feed_switch_p_y 11
set inverter_n_y 7
set inverter_p_y 13.5
set pull_down_x -5.2
set pull_down_y -17
set enable_x -5.2
set rf_cap_x -24
set rf_cap_y -9
set rail_x {-11 6}
set vss_y -23.5
set vdd_y [expr {$load_y + $load_l / 2.0 + 4}]
set if_cap_y [expr {$vdd_y + $if_cap_l + 4.5}]

# Draw boxes, vias and wires in um
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a pad of the lower and upper metal around a via, so that both enclosures hold
proc via_stack {x y layers} {
    foreach {via lower upper size pad} $layers {
        via $lower $x $y $pad
        via $upper $x $y $pad
        via $via $x $y $size
    }
}

# Columns take a narrow pad, because a square one would reach the next column
proc column_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    via via1 $x $y $::via1_size
}
proc via12 {x y} { via_stack $x $y [list via1 metal1 metal2 $::via1_size 0.5] }
proc via23 {x y} { via_stack $x $y [list via2 metal2 metal3 $::via2_size 0.6] }
proc via34 {x y} { via_stack $x $y [list via3 metal3 metal4 $::via3_size 0.7] }

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Generate a kit device, then place its origin at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Label a port on metal
proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Name the kit's res_high_po cell of a width
proc resistor_cell {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format "%.2f" $width]]
}

# Start the top cell empty: a mixer.mag left in the folder would be loaded under the new paint
file delete -force mixer.mag
load mixer -force
snap internal
select top cell

# Place the devices
set switch_fingers [llength $switch_pattern]
place switch sky130_fd_pr__nfet_01v8 0 $switch_y w $finger_w l $gate_l nf $switch_fingers guard 1
place gm sky130_fd_pr__nfet_01v8 0 $gm_y w $finger_w l $gate_l nf $gm_fingers guard 1
place reference sky130_fd_pr__nfet_01v8 $ref_x $ref_y w $ref_w l $gate_l nf 1 guard 1 botc 0
place load_n [resistor_cell $load_w] [expr {-$load_x}] $load_y w $load_w l $load_l guard 1
place load_p [resistor_cell $load_w] $load_x $load_y w $load_w l $load_l guard 1
place feed [resistor_cell $feed_w] $feed_x $feed_y w $feed_w l $feed_l guard 1
place feed_switch sky130_fd_pr__nfet_01v8 $feed_switch_x $feed_switch_y w $feed_switch_w l $gate_l nf 1 guard 1 botc 0
place feed_switch_p sky130_fd_pr__pfet_01v8 $feed_switch_p_x $feed_switch_p_y w $feed_switch_p_w l $gate_l nf 1 guard 1 botc 0
place pull_down sky130_fd_pr__nfet_01v8 $pull_down_x $pull_down_y w $pull_down_w l $gate_l nf 1 guard 1 botc 0
place inverter_n sky130_fd_pr__nfet_01v8 0 $inverter_n_y w $inverter_n_w l $gate_l nf 1 guard 1 botc 0
place inverter_p sky130_fd_pr__pfet_01v8 0 $inverter_p_y w $inverter_p_w l $gate_l nf 1 guard 1 topc 0
place rf_cap sky130_fd_pr__cap_mim_m3_1 $rf_cap_x $rf_cap_y w $rf_cap l $rf_cap
place if_cap sky130_fd_pr__cap_mim_m3_1 0 $if_cap_y w $if_cap_w l $if_cap_l nx 2 ny 2 bconnect 0

# Read the finger geometry of the generated transistors
set half_w [expr {$finger_w / 2.0}]
set pad_y [expr {$half_w + 0.275}]
set pad_bottom [expr {$half_w + 0.16}]
set pad_top [expr {$half_w + 0.39}]

proc column_x {fingers k} { return [expr {($k - $fingers / 2.0) * $::pitch}] }
proc finger_x {fingers i} { return [expr {($i + 0.5 - $fingers / 2.0) * $::pitch}] }

# Set the switch buses: tail below, if_p in the middle, if_n above
set tail_bus [expr {$switch_y - 1.5}]
set ifp_bus $switch_y
set ifn_bus [expr {$switch_y + 1.5}]
set tail_x 4.5
set lo_p_x -4
set lo_n_x 4

# Connect switch columns: odd columns are sources, even ones the drain of the finger to their right
set ifn_columns {}
set ifp_columns {}
for {set k 0} {$k <= $switch_fingers} {incr k} {
    set x [column_x $switch_fingers $k]
    set owner [lindex $switch_pattern [expr {min($k, $switch_fingers - 1)}]]
    if {$k % 2 == 1 || $owner eq "D"} {
        column_via $x $tail_bus
    } elseif {$owner eq "A"} {
        column_via $x $ifn_bus
        lappend ifn_columns $x
    } else {
        column_via $x $ifp_bus
        lappend ifp_columns $x
    }
}
set first_column [column_x $switch_fingers 0]
hwire metal2 $first_column $tail_x $tail_bus $bus
hwire metal2 [expr {-$load_x}] [tcl::mathfunc::max {*}$ifn_columns] $ifn_bus $bus
hwire metal2 [tcl::mathfunc::min {*}$ifp_columns] $load_x $ifp_bus $bus

# Connect switch gates: even fingers have their contact below, odd ones above
foreach side {1 -1} {
    set lo_n_pads {}
    set lo_p_pads {}
    for {set i [expr {$side > 0 ? 1 : 0}]} {$i < $switch_fingers} {incr i 2} {
        set x [finger_x $switch_fingers $i]
        switch [lindex $switch_pattern $i] {
            A { lappend lo_p_pads $x }
            B { lappend lo_n_pads $x }
            D {
                # Tie the dummy gate to its outer column, which is on tail
                set toward [expr {$x < 0 ? -1 : 1}]
                rect metal1 [expr {$x + $toward * 0.05}] [expr {$switch_y + $side * ($half_w - 0.06)}] \
                    [expr {$x + $toward * 0.355}] [expr {$switch_y + $side * ($pad_top - 0.03)}]
            }
        }
    }

    # Join the lo_n contacts on metal1 and lead them out to the lo_n spine
    set left [expr {[tcl::mathfunc::min {*}$lo_n_pads] - 0.145}]
    set right [expr {[tcl::mathfunc::max {*}$lo_n_pads] + 0.145}]
    rect metal1 $left [expr {$switch_y + $side * $pad_bottom}] $right [expr {$switch_y + $side * ($pad_top - 0.03)}]
    set stub [expr {$side > 0 ? $left + 0.2 : $right - 0.2}]
    set turn [expr {$switch_y + $side * 4.7}]
    vwire metal1 $stub [expr {$switch_y + $side * ($pad_y + 0.2)}] $turn $bus
    hwire metal1 $stub $lo_n_x $turn $bus

    # Join the lo_p contacts on metal2 over them and lead them out to the lo_p spine
    set bar [expr {$switch_y + $side * ($pad_y + 0.06)}]
    foreach x $lo_p_pads {
        rect metal1 [expr {$x - 0.145}] [expr {$bar - 0.16}] [expr {$x + 0.145}] [expr {$bar + 0.16}]
        via via1 $x $bar $via1_size
    }
    hwire metal2 $lo_p_x [tcl::mathfunc::max {*}$lo_p_pads] $bar $bus
    via23 $lo_p_x $bar
}
vwire metal1 $lo_n_x [expr {$switch_y - 4.7}] [expr {$switch_y + 4.7}] $bus
vwire metal3 $lo_p_x [expr {$switch_y - $pad_y - 0.06}] [expr {$switch_y + $pad_y + 0.06}] $bus

# Connect the transconductor: drains to tail, sources to vss, every gate to one spine
set gm_tail [expr {$gm_y + 1.2}]
set gm_vss [expr {$gm_y - 1.2}]
for {set k 0} {$k <= $gm_fingers} {incr k} {
    set x [column_x $gm_fingers $k]
    column_via $x [expr {$k % 2 ? $gm_tail : $gm_vss}]
}
hwire metal2 [column_x $gm_fingers 1] $tail_x $gm_tail $bus
hwire metal2 [column_x $gm_fingers 0] [column_x $gm_fingers $gm_fingers] $gm_vss $bus
vwire metal2 $tail_x $tail_bus $gm_tail $bus
vwire metal2 0 $gm_vss $vss_y $bus
via12 0 $vss_y

# Join the transconductor's gates and lead them to the feed resistor
set gate_x -3.2
set gate_y [expr {$feed_y - $feed_l / 2.0 - 0.5}]
set gm_half [expr {$gm_fingers * $pitch / 2.0}]
foreach side {1 -1} {
    rect metal1 [expr {$gate_x - 0.2}] [expr {$gm_y + $side * $pad_bottom}] \
        [expr {$gm_half - 0.095}] [expr {$gm_y + $side * ($pad_top - 0.03)}]
}
vwire metal1 $gate_x [expr {$gm_y + $pad_y}] $gate_y $bus
via12 $gate_x $gate_y
# Take the gate onto the coupling capacitor's bottom plate beside its MIM, where a via is legal
set gate_via_x [expr {$rf_cap_x + $rf_cap / 2.0 + 0.4}]
hwire metal2 $gate_x $gate_via_x $gate_y $bus
via23 $gate_via_x $gate_y
via12 $feed_x $gate_y

# Tie the transconductor's guard ring to vss through a strap of local interconnect
set ring_bottom [expr {$gm_y - $half_w - 0.78}]
rect locali 1.0 [expr {$ring_bottom - 0.8}] 1.6 [expr {$ring_bottom + 0.1}]
via mcon 1.3 [expr {$ring_bottom - 0.5}] 0.17
vwire metal1 1.3 [expr {$ring_bottom - 0.5}] $vss_y $bus

# Tie the switch ring to the transconductor's ring, under the lo_n wiring
rect locali 1.5 [expr {$switch_y - $half_w - 0.8}] 2.0 [expr {$gm_y + $half_w + 0.8}]

# Connect the reference diode: gate to drain, source and ring to vss, drain to the feed resistor
# With its gate contact on top only, the generator shifts the device 0.155 um down
set ref_column_top [expr {$ref_y + $ref_w / 2.0 - 0.155}]
rect metal1 [expr {$ref_x + 0.105}] [expr {$ref_y - 0.2}] [expr {$ref_x + 0.335}] [expr {$ref_column_top + 0.36}]
rect metal1 [expr {[lindex $rail_x 0] - 0.2}] [expr {$ref_y - 0.2}] [expr {$ref_x - 0.105}] [expr {$ref_y + 0.2}]
vwire metal1 [lindex $rail_x 0] $ref_y $vss_y $bus
rect locali [expr {[lindex $rail_x 0] - 0.2}] [expr {$ref_y - 0.7}] [expr {$ref_x - 0.79}] [expr {$ref_y - 0.3}]
via mcon [lindex $rail_x 0] [expr {$ref_y - 0.5}] 0.17
set ibias_x -6.5
set feed_top [expr {$feed_y + $feed_l / 2.0 + 1.0}]
rect metal1 [expr {$ref_x + 0.105}] [expr {$ref_y - 0.2}] [expr {$ibias_x + 0.2}] [expr {$ref_y + 0.2}]
vwire metal1 $ibias_x $ref_y $feed_switch_y $bus

# Connect the feed switch: ibias on its left column, the feed resistor's top on its right one
set switch_left [expr {$feed_switch_x - 0.22}]
set switch_right [expr {$feed_switch_x + 0.22}]
rect metal1 [expr {$ibias_x - 0.2}] [expr {$feed_switch_y - 0.2}] [expr {$switch_left + 0.115}] [expr {$feed_switch_y + 0.2}]
rect metal1 [expr {$switch_right - 0.115}] [expr {$feed_top - 0.2}] [expr {$switch_right + 0.115}] [expr {$feed_switch_y - 0.6}]
hwire metal1 $feed_x $switch_right $feed_top $bus

# Connect the PMOS half of the feed switch left of the loads: ibias from the reference's
# gate on metal2 to its right column, the feed from the resistor's top to its left column
set switch_p_left [expr {$feed_switch_p_x - 0.22}]
set switch_p_right [expr {$feed_switch_p_x + 0.22}]
set ibias_tap_x [expr {$ref_x + 0.22}]
set ibias_tap_y [expr {$ref_y + 0.95}]
set ibias_route_y [expr {$feed_switch_p_y - 0.4}]
via12 $ibias_tap_x $ibias_tap_y
vwire metal2 $ibias_tap_x $ibias_tap_y $ibias_route_y $bus
hwire metal2 $switch_p_right $ibias_tap_x $ibias_route_y $bus
column_via $switch_p_right $ibias_route_y
set feed_tap_x -7.3
set feed_route_x -14.2
set feed_route_y [expr {$feed_switch_p_y - 1.7}]
via12 $feed_tap_x $feed_top
hwire metal2 $feed_route_x $feed_tap_x $feed_top $bus
vwire metal2 $feed_route_x $feed_top $feed_route_y $bus
hwire metal2 $feed_route_x $switch_p_left $feed_route_y $bus
column_via $switch_p_left $feed_route_y

# Tie the PMOS ring to vdd
set switch_p_ring [expr {$feed_switch_p_y + 2.655}]
set switch_p_tie [expr {$feed_switch_p_x - 0.7}]
via mcon $switch_p_tie $switch_p_ring 0.17
vwire metal1 $switch_p_tie $switch_p_ring $vdd_y $bus

# Tie the switch's ring to the reference's ring, which is on vss
set ref_ring [expr {$ref_x + 0.875}]
set switch_ring [expr {$feed_switch_x - 0.875}]
rect locali [expr {$ref_ring - 0.125}] [expr {$ref_y + 0.85}] [expr {$switch_ring + 0.125}] [expr {$ref_y + 1.15}]

# Draw the enable inverter between the loads: source of the NMOS to the switch pair's ring,
# source of the PMOS up to the vdd rail, gates joined between the two devices
set inverter_n_ring [expr {$inverter_n_y - 0.84}]
rect metal1 -0.335 [expr {$inverter_n_ring - 0.15}] -0.105 [expr {$inverter_n_y - 0.3}]
via mcon -0.22 $inverter_n_ring 0.17
rect locali -1.0 [expr {$switch_y + 3.25}] -0.6 [expr {$inverter_n_ring + 0.05}]
set inverter_p_ring [expr {$inverter_p_y + 1.075}]
rect metal1 -0.335 [expr {$inverter_p_y + 0.5}] -0.105 $vdd_y
via mcon -0.22 $inverter_p_ring 0.17
rect metal1 -0.145 [expr {$inverter_n_y + 0.215}] 0.145 [expr {$inverter_p_y - 0.445}]

# Join the inverter's drains on metal2 and take en_n over the switch pair on metal3
set inverter_n_drain [expr {$inverter_n_y - 0.155}]
set inverter_p_drain [expr {$inverter_p_y + 0.18}]
set enable_n_y 10
column_via 0.22 $inverter_n_drain
column_via 0.22 $inverter_p_drain
vwire metal2 0.22 $inverter_n_drain $inverter_p_drain $bus
hwire metal2 $enable_x 0.22 $enable_n_y $bus
via23 $enable_x $enable_n_y
set pull_down_via [expr {$pull_down_y + 1.8}]
set switch_p_gate [expr {$feed_switch_p_y + 3.2}]
vwire metal3 $enable_x $switch_p_gate $pull_down_via $bus
hwire metal3 $feed_switch_p_x $enable_x $switch_p_gate $bus
via23 $feed_switch_p_x $switch_p_gate
via12 $feed_switch_p_x $switch_p_gate
rect metal1 [expr {$feed_switch_p_x - 0.145}] [expr {$feed_switch_p_y + 2.025}] [expr {$feed_switch_p_x + 0.145}] $switch_p_gate
via23 $enable_x $pull_down_via
via12 $enable_x $pull_down_via

# Bring en to the switch's gate and the inverter's gates
set enable_y 10.3
rect metal1 [expr {$feed_switch_x - 0.145}] [expr {$feed_switch_y + 0.505}] [expr {$feed_switch_x + 0.145}] [expr {$enable_y + 0.15}]
rect metal1 [expr {$feed_switch_x - 0.145}] [expr {$enable_y - 0.15}] 0.145 [expr {$enable_y + 0.15}]

# Connect the pull-down: gate from en_n above, drain to the transconductor's gate spine,
# source and ring down to the vss rail
rect metal1 [expr {$pull_down_x - 0.145}] [expr {$pull_down_y + 0.215}] [expr {$pull_down_x + 0.145}] $pull_down_via
rect metal1 [expr {$pull_down_x + 0.105}] [expr {$pull_down_y - 0.3}] $gate_x $pull_down_y
rect metal1 [expr {$pull_down_x - 0.335}] $vss_y [expr {$pull_down_x - 0.105}] [expr {$pull_down_y - 0.3}]
via mcon [expr {$pull_down_x - 0.22}] [expr {$pull_down_y - 0.84}] 0.17

# Draw the supply rails
hwire metal1 [lindex $rail_x 0] [lindex $rail_x 1] $vss_y 1.0
hwire metal1 [expr {$feed_switch_p_x - 0.7}] [expr {$load_x + 2}] $vdd_y 1.0

# Connect the loads: top ends to vdd, bottom ends to the IF outputs
set load_end [expr {$load_l / 2.0 + 1.0}]
set plate_half_x [expr {$if_cap_w + 2.46}]
set plate_half_y [expr {$if_cap_l + 1.0}]
set plate_bottom [expr {$if_cap_y - $plate_half_y}]
set top_plate_feed [expr {$plate_bottom - 1.6}]
set bottom_plate_feed [expr {$plate_bottom - 0.8}]
foreach {x net_bus net_top} [list [expr {-$load_x}] $ifn_bus $bottom_plate_feed $load_x $ifp_bus $top_plate_feed] {
    vwire metal1 $x [expr {$load_y + $load_end}] $vdd_y 0.6
    via12 $x [expr {$load_y - $load_end}]
    vwire metal2 $x $net_bus $net_top $bus
}

# Connect the IF capacitor: one bottom plate on metal3 (if_n), top plates on metal4 (if_p)
rect metal3 [expr {-$plate_half_x}] $plate_bottom $plate_half_x [expr {$if_cap_y + $plate_half_y}]
# Keep the vias off the MIM: feed the bottom plate from below its edge
via23 [expr {-$load_x}] $bottom_plate_feed
vwire metal3 [expr {-$load_x}] $bottom_plate_feed [expr {$plate_bottom + 0.5}] 0.6
via23 $load_x $top_plate_feed
via34 $load_x $top_plate_feed
vwire metal4 $load_x $top_plate_feed [expr {$plate_bottom + 1.0}] 0.7

# Join the two columns' top plates across the centre line, where the generator's metal4 strips
# on the bottom plates stop and each column's top plates meet in one narrow strip
set column_strip [expr {$if_cap_w / 2.0 + 1.53 - 0.73}]
hwire metal4 [expr {-$column_strip - 1.46}] $column_strip $if_cap_y 0.4

# Label the ports
port_label vdd metal1 0 $vdd_y
port_label vss metal1 -4 $vss_y
port_label rf metal4 [expr {$rf_cap_x - 4}] $rf_cap_y
port_label lo_p metal3 $lo_p_x $switch_y
port_label lo_n metal1 $lo_n_x $switch_y
port_label if_p metal2 $load_x [expr {$load_y - 5}]
port_label if_n metal2 [expr {-$load_x}] [expr {$load_y - 5}]
port_label ibias metal1 $ibias_x [expr {$ref_y + 1}]
port_label en metal1 -2 $enable_y

# Check and write the GDS
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "Magic DRC: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "Magic DRC errors: $errors"
gds write mixer.gds
quit -noprompt
