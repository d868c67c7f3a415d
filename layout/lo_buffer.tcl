# LO buffer layout

# Device sizes
set pair_w 5.0
set pair_l 0.15
set pair_pattern {dummy a b b a a b b a dummy}
set tail_w 10.0
set tail_l 0.5
set tail_nf 4
set tail_slices 10
set ref_w 4.0
set ref_l 0.5
set load_w 2.85
set load_l 1.4
set feed_w 0.35
set feed_l 10.0
set shift_l 24.0
set cap_size 22.0

# Generator geometry, measured on the kit's nfet_01v8 and res_high_po cells
set pair_pitch 0.48
set tail_pitch 0.79
set ring_x 0.57
set pad_y 0.275
set res_head 1.0

# Floorplan
set tail_y 0.0
set pair_y 12.0
set load_x 3.15
set load_y 19.5
set feed_x 12.0
set feed_y 14.5
set shift_x -26.5
set cap_x 12.75
set cap_y 35.7
set edge_x -28.0

# Trunk heights
set tail_vss_y [expr {$tail_y - 1.5}]
set tail_common_y [expr {$tail_y + 2.5}]
set pair_common_y $pair_y
set pair_outn_y [expr {$pair_y - 1.25}]
set pair_outp_y [expr {$pair_y + 1.25}]
set trunk 0.4

snap internal
units internal
load lo_buffer

source [file join [file dirname [info script]] draw.tcl]

# Draw a wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

# Land a via1 on a gate pad, shifted away from the fingers to keep metal1 clear of the strips
proc pad_via1 {x y side} {
    set edge [expr {$y - $side * 0.115}]
    set far [expr {$edge + $side * 0.32}]
    rect metal1 [expr {$x - 0.16}] $edge [expr {$x + 0.16}] $far
    rect metal2 [expr {$x - 0.16}] $edge [expr {$x + 0.16}] $far
    set centre [expr {($edge + $far) / 2.0}]
    square via1 $x $centre 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

# Stack from a tap ring's local interconnect up to metal2
proc tap_via {x y} {
    square locali $x $y 0.17
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$y + 0.16}]
    square viali $x $y 0.17
    via1 $x $y
}

proc label_on {name layer x y} {
    square $layer $x $y 0.3
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# Place a kit device with its centre at x y
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set dx [expr {[i $x] - ([lindex $bounds 0] + [lindex $bounds 2]) / 2}]
    set dy [expr {[i $y] - ([lindex $bounds 1] + [lindex $bounds 3]) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
    puts "placed $name at $x $y"
}

# Place the tail slices as one row, then the reference
set tail_strip_half [expr {$tail_nf / 2.0 * $tail_pitch}]
set tail_slice_pitch [expr {2.0 * ($tail_strip_half + $ring_x)}]
set tail_pad_y [expr {$tail_y + $tail_w / 2.0 + $pad_y}]
for {set k 0} {$k < $tail_slices} {incr k} {
    set x [expr {($k - ($tail_slices - 1) / 2.0) * $tail_slice_pitch}]
    place sky130_fd_pr__nfet_01v8 tail$k $x $tail_y w $tail_w l $tail_l nf $tail_nf guard 1
    for {set j 0} {$j <= $tail_nf} {incr j} {
        set strip [expr {$x + ($j - $tail_nf / 2.0) * $tail_pitch}]
        if {$j % 2 == 0} {via1 $strip $tail_vss_y} else {via1 $strip $tail_common_y}
    }
    lappend tail_x $x
}
set tail_end [expr {[lindex $tail_x end] + $tail_strip_half + $ring_x}]
set last_pad [expr {[lindex $tail_x end] + ($tail_nf - 1) / 2.0 * $tail_pitch}]

set ref_x [expr {-$tail_end - 1.6}]
set ref_pad_y [expr {$tail_y + $ref_w / 2.0 + $pad_y}]
place sky130_fd_pr__nfet_01v8 reference $ref_x $tail_y w $ref_w l $ref_l nf 1 guard 1

# Connect the tail trunks and tie the rings to vss
wire metal2 $trunk $edge_x $tail_vss_y [expr {$tail_end + 0.2}] $tail_vss_y
wire metal2 $trunk [expr {[lindex $tail_x 0] - $tail_strip_half}] $tail_common_y \
    [expr {[lindex $tail_x end] + $tail_strip_half}] $tail_common_y
tap_via [expr {-$tail_end}] $tail_vss_y
tap_via $tail_end $tail_vss_y
tap_via [expr {$ref_x - $tail_pitch / 2.0 - $ring_x}] $tail_vss_y
via1 [expr {$ref_x - $tail_pitch / 2.0}] $tail_vss_y
label_on vss metal2 [expr {$edge_x + 0.3}] $tail_vss_y

# Join the mirror gates on metal1
rect metal1 [expr {$ref_x - 0.15}] [expr {$tail_pad_y - 0.115}] [expr {$last_pad + 0.15}] [expr {$tail_pad_y + 0.115}]
rect metal1 [expr {$ref_x - 0.15}] [expr {$ref_pad_y - 0.115}] [expr {$ref_x + 0.15}] [expr {$tail_pad_y + 0.115}]
rect metal1 [expr {$ref_x + 0.15}] [expr {$tail_y + $ref_w / 2.0 - 0.1}] \
    [expr {$ref_x + $tail_pitch / 2.0 + 0.115}] [expr {$ref_pad_y + 0.115}]

# Place the bias shift resistor from ibias to the mirror
set shift_y [expr {$ref_pad_y + $shift_l / 2.0 + $res_head}]
place sky130_fd_pr__res_high_po_0p35 shift $shift_x $shift_y w $feed_w l $shift_l guard 1
set shift_top [expr {$shift_y + $shift_l / 2.0 + $res_head}]
rect metal1 $shift_x [expr {$ref_pad_y - 0.115}] $ref_x [expr {$ref_pad_y + 0.115}]

# Place the input pair, interdigitated, with a dummy at each end
set pair_units [llength $pair_pattern]
set pair_unit_pitch [expr {2.0 * ($pair_pitch + $ring_x)}]
set pair_pad [expr {$pair_w / 2.0 + $pad_y}]
set top_pad_y [expr {$pair_y + $pair_pad}]
set bottom_pad_y [expr {$pair_y - $pair_pad}]
set poly_near [expr {$pair_w / 2.0 + 0.11}]
set poly_far [expr {$pair_w / 2.0 + 0.44}]
for {set k 0} {$k < $pair_units} {incr k} {
    set x [expr {($k - ($pair_units - 1) / 2.0) * $pair_unit_pitch}]
    set role [lindex $pair_pattern $k]
    place sky130_fd_pr__nfet_01v8 pair$k $x $pair_y w $pair_w l $pair_l nf 2 guard 1
    lappend pair_x $x
    set left [expr {$x - $pair_pitch}]
    set right [expr {$x + $pair_pitch}]

    # Join both fingers at one end: top for a and the right dummy, bottom for b and the left dummy
    if {$role == "a" || ($role == "dummy" && $k > 0)} {
        rect poly [expr {$x - 0.315}] [expr {$pair_y + $poly_near}] [expr {$x + 0.405}] [expr {$pair_y + $poly_far}]
        set gate_x [expr {$x + $pair_pitch / 2.0}]
        set gate_y $top_pad_y
        set gate_side 1
        set spare_x [expr {$x - $pair_pitch / 2.0}]
        set spare_y $bottom_pad_y
    } else {
        rect poly [expr {$x - 0.405}] [expr {$pair_y - $poly_far}] [expr {$x + 0.315}] [expr {$pair_y - $poly_near}]
        set gate_x [expr {$x - $pair_pitch / 2.0}]
        set gate_y $bottom_pad_y
        set gate_side -1
        set spare_x [expr {$x + $pair_pitch / 2.0}]
        set spare_y $top_pad_y
    }
    pad_via1 $gate_x $gate_y $gate_side

    # Widen the unused pad to the metal1 minimum area
    rect metal1 [expr {$spare_x - 0.2}] [expr {$spare_y - 0.115}] [expr {$spare_x + 0.2}] [expr {$spare_y + 0.115}]

    switch $role {
        a {
            via1 $left $pair_common_y
            via1 $right $pair_common_y
            via1 $x $pair_outn_y
            lappend a_gates $gate_x
        }
        b {
            via1 $left $pair_common_y
            via1 $right $pair_common_y
            via1 $x $pair_outp_y
            lappend b_gates $gate_x
        }
        dummy {
            # Tie every terminal of the dummy to the tap ring
            foreach strip [list $left $x $right] {via1 $strip $pair_common_y}
            wire metal2 0.3 $gate_x $gate_y $gate_x $pair_common_y
            if {$k == 0} {set ring [expr {$x - $pair_pitch - $ring_x}]} else {set ring [expr {$x + $pair_pitch + $ring_x}]}
            tap_via $ring $pair_common_y
            wire metal2 $trunk $ring $pair_common_y [expr {$x + ($x < 0 ? 1 : -1) * $pair_pitch}] $pair_common_y
        }
    }
}

# Run the pair trunks, both drain trunks of equal length
set inner_left [expr {[lindex $pair_x 1] - $pair_pitch}]
set inner_right [expr {[lindex $pair_x end-1] + $pair_pitch}]
wire metal2 $trunk $inner_left $pair_common_y $inner_right $pair_common_y
wire metal2 $trunk [lindex $pair_x 1] $pair_outn_y [lindex $pair_x end-1] $pair_outn_y
wire metal2 $trunk [lindex $pair_x 1] $pair_outp_y [lindex $pair_x end-1] $pair_outp_y

# Take the common node down to the tail on metal3
foreach k {2 4 5 7} {
    set x [lindex $pair_x $k]
    via2 $x $pair_common_y
    via2 $x $tail_common_y
    wire metal3 0.5 $x $tail_common_y $x $pair_common_y
}

# Place the loads and join their tops to vdd
set load_pad [expr {$load_l / 2.0 + $res_head}]
place sky130_fd_pr__res_high_po_2p85 load_n [expr {-$load_x}] $load_y w $load_w l $load_l guard 1
place sky130_fd_pr__res_high_po_2p85 load_p $load_x $load_y w $load_w l $load_l guard 1
set load_bottom [expr {$load_y - $load_pad}]
set load_top [expr {$load_y + $load_pad}]
wire metal1 0.4 [expr {-$load_x - 1.4}] $load_top [expr {$load_x + 1.4}] $load_top
label_on vdd metal1 0.0 $load_top

# Route the outputs on metal3, mirrored about the centre line
# Both drops run down to the lower trunk, so each crosses the same trunks and loads its output equally.
foreach side {-1 1} name {out_n out_p} trunk_y [list $pair_outn_y $pair_outp_y] {
    set x [expr {$side * $load_x}]
    via1 $x $load_bottom
    via2 $x $load_bottom
    via2 $x $trunk_y
    wire metal3 0.5 $x [expr {min($pair_outn_y, $pair_outp_y) - 0.25}] $x $load_bottom
    label_on $name metal3 $x [expr {$load_bottom - 0.5}]
}

# Place the bias feeds to the pair gates
set feed_pad [expr {$feed_l / 2.0 + $res_head}]
set feed_bottom [expr {$feed_y - $feed_pad}]
set feed_top [expr {$feed_y + $feed_pad}]
place sky130_fd_pr__res_high_po_0p35 feed_p [expr {-$feed_x}] $feed_y w $feed_w l $feed_l guard 1
place sky130_fd_pr__res_high_po_0p35 feed_n $feed_x $feed_y w $feed_w l $feed_l guard 1

# Run the gate buses to the feeds
wire metal2 $trunk [expr {-$feed_x}] $top_pad_y [lindex $a_gates end] $top_pad_y
wire metal2 0.3 [expr {-$feed_x}] $top_pad_y [expr {-$feed_x}] $feed_top
wire metal2 $trunk [lindex $b_gates 0] $bottom_pad_y $feed_x $bottom_pad_y
wire metal2 0.3 $feed_x $bottom_pad_y $feed_x $feed_top

# Route ibias from the shift resistor to both feeds
via1 $shift_x $shift_top
wire metal2 $trunk $shift_x $shift_top $shift_x $feed_bottom
wire metal2 $trunk $shift_x $feed_bottom $feed_x $feed_bottom
via1 [expr {-$feed_x}] $feed_bottom
via1 $feed_x $feed_bottom
label_on ibias metal2 $shift_x [expr {$shift_top - 1.0}]

# Place the coupling capacitors, bottom plates to the gates
place sky130_fd_pr__cap_mim_m3_1 couple_p [expr {-$cap_x}] $cap_y w $cap_size l $cap_size
place sky130_fd_pr__cap_mim_m3_1 couple_n $cap_x $cap_y w $cap_size l $cap_size
set cap_bottom [expr {$cap_y - $cap_size / 2.0}]
foreach x [list [expr {-$feed_x}] $feed_x] {
    via1 $x $feed_top
    via2 $x $feed_top
    wire metal3 0.5 $x $feed_top $x $cap_bottom
}
square metal4 [expr {-$cap_x - 1.0}] $cap_y 1.0
square metal4 [expr {$cap_x - 1.0}] $cap_y 1.0
label_on in_p metal4 [expr {-$cap_x - 1.0}] $cap_y
label_on in_n metal4 [expr {$cap_x - 1.0}] $cap_y

# Write the cell
select top cell
drc check
drc catchup
drc count total
gds write lo_buffer.gds
puts "wrote lo_buffer.gds"
quit -noprompt
