# SIZES
set nmos_w 10.2         ;# total, um
set nmos_l 0.5
set nmos_nf 2
set pmos_w 20.4
set pmos_l 0.25
set pmos_nf 4
set segment_w 4
set segment_l 13.03
set mim_side 9.9

# FLOORPLAN
# Each tap owns one row of the gate array. The ladder stripes share the row
# pitch, so every tap wire is the same straight run from its joint. The pitch
# is held by the 1.8 um between the n-wells of neighbouring taps.
set pitch 7.6
set taps 15
set contact_pitch_extra 0.38   ;# gate length to source/drain contact pitch in the generator
set half [expr {max($nmos_w / $nmos_nf, $pmos_w / $pmos_nf) / 2.0}]

set tap_strap [list [expr {-$half - 1.2}] [expr {-$half - 0.75}]]
set drain_strap [list [expr {$half + 0.6}] [expr {$half + 1.05}]]   ;# rn in Metal2, rp in Metal3
set joint_offset [expr {([lindex $tap_strap 0] + [lindex $tap_strap 1]) / 2.0}]

proc half_width {nf l} {
    global contact_pitch_extra
    return [expr {$nf * ($l + $contact_pitch_extra) / 2.0 + 0.15}]
}
set nmos_half [half_width $nmos_nf $nmos_l]
set pmos_half [half_width $pmos_nf $pmos_l]

# The two cells of a gate pair overlap on their common source column, which is
# on the tap, so each pair is one diffusion.
set nmos_p_x $nmos_half
set nmos_n_x [expr {$nmos_p_x + $nmos_nf * ($nmos_l + $contact_pitch_extra)}]
set vss_rail [list [expr {$nmos_n_x + $nmos_half + 0.25}] [expr {$nmos_n_x + $nmos_half + 1.05}]]
set well_left [expr {[lindex $vss_rail 1] + 0.25}]
set pmos_n_x [expr {$well_left + 0.35 + $pmos_half}]
set pmos_p_x [expr {$pmos_n_x + $pmos_nf * ($pmos_l + $contact_pitch_extra)}]
set ntap_left [expr {$pmos_p_x + $pmos_half + 0.35}]
set ntap_right [expr {$ntap_left + 0.8}]
set well_right [expr {$ntap_right + 0.3}]

# Mirror gates
# The signal side follows the reference side to its right with its own vdd
# rail and the two NMOS, then each PMOS in a well on its own bus node. The vss
# rail of the signal side sits in the gap between the two bus wells.
set signal_vdd_rail [list [expr {$ntap_right + 0.25}] [expr {$ntap_right + 0.85}]]
set nmos_sp_x [expr {[lindex $signal_vdd_rail 1] + 0.25 + $nmos_half}]
set nmos_sn_x [expr {$nmos_sp_x + 2 * $nmos_half + 0.5}]
set vinn_well_left [expr {$nmos_sn_x + $nmos_half + 0.35}]
set vinn_tie [list [expr {$vinn_well_left + 0.3}] [expr {$vinn_well_left + 1.1}]]
set pmos_sn_x [expr {[lindex $vinn_tie 1] + 0.35 + $pmos_half}]
set vinn_well_right [expr {$pmos_sn_x + $pmos_half + 0.35}]
set signal_vss_rail [list [expr {$vinn_well_right + 0.5}] [expr {$vinn_well_right + 1.3}]]
set vinp_well_left [expr {$vinn_well_right + 1.8}]
set pmos_sp_x [expr {$vinp_well_left + 0.35 + $pmos_half}]
set vinp_tie [list [expr {$pmos_sp_x + $pmos_half + 0.35}] [expr {$pmos_sp_x + $pmos_half + 1.15}]]
set vinp_well_right [expr {[lindex $vinp_tie 1] + 0.3}]

# Each bus runs up the array over its own source straps, vinn in Metal2 over
# the outer source column of the sn PMOS and vinp in Metal3 on both sides of
# the sp drain strap. All source straps are in Metal2, so that the sp strap in
# Metal3 has no neighbour in the row above, as the rp strap has none. The left
# vinp line sits over the outer source column of the sp NMOS, away from the tap
# wells, to keep the bus off the taps.
set vinn_column [expr {$pmos_sn_x + $pmos_nf / 2 * ($pmos_l + $contact_pitch_extra)}]
set vinn_line [list [expr {$vinn_column - 0.1}] [expr {$vinn_column + 0.4}]]
set vinp_left [expr {$nmos_sp_x - $nmos_half - 0.05}]
set vinp_lines [list [list $vinp_left [expr {$vinp_left + 0.4}]] $vinp_tie]

set head_outer [expr {$segment_l / 2.0 + 0.345}]   ;# outer edge of the head's Metal2
set head_inner [expr {$head_outer - 1.0}]
set head_half [expr {$segment_w / 2.0 - 0.07}]
set ladder_x [expr {-0.5 - $segment_l / 2.0 - 0.35}]

# Only the NMOS gate bars draw on vdd, so its rail runs over the ladder just
# inside the right heads.
set vdd_rail [list [expr {$ladder_x + $segment_l / 2.0 - 1.1}] [expr {$ladder_x + $segment_l / 2.0 - 0.5}]]

# MIM columns
# Odd taps put their MIM over the ladder and even taps over the gates, each
# centred on its own tap strap, where the top plate's via stack lands.
set stack_reach [expr {$mim_side / 2.0 + 0.6 + 0.25 + 0.6}]
set mim_left [expr {$ladder_x - $head_outer + $mim_side / 2.0 + 0.6}]
set mim_right [expr {$mim_left + 2 * $stack_reach}]

proc row_y {tap} {
    global pitch
    return [expr {($tap - 1) * $pitch + $pitch / 2.0}]
}
proc stripe_y {index} {
    global pitch joint_offset
    return [expr {[row_y 1] + $joint_offset + ($index - 1.5) * $pitch}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc port_label {name layer x0 y0 x1 y1} {
    global port_index
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr port_index]
}

# DEVICES
set nmos [magic::gencell_makecell sg13g2::sg13_lv_nmos w [expr {$nmos_w / $nmos_nf}] \
    l $nmos_l nf $nmos_nf viagate 0]
set pmos [magic::gencell_makecell sg13g2::sg13_lv_pmos w [expr {$pmos_w / $pmos_nf}] \
    l $pmos_l nf $pmos_nf viagate 0]
set stripe [magic::gencell_makecell sg13g2::rsil w $segment_w l $segment_l bar 0 guard 0]
set mim [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side]

load refnet
box 0 0 0 0

# LADDER
# Stripe 0 and stripe 17 are the end dummies. Every joint runs from the right
# head of one stripe, along the gap, to the left head of the next.
for {set index 0} {$index < $taps + 3} {incr index} {
    getcell $stripe child 0 0 parent $ladder_x [stripe_y $index] 90
}
set left_outer [expr {$ladder_x - $head_outer}]
set left_inner [expr {$ladder_x - $head_inner}]
set right_inner [expr {$ladder_x + $head_inner}]
set right_outer [expr {$ladder_x + $head_outer}]

for {set tap 1} {$tap <= $taps} {incr tap} {
    set joint [expr {[row_y $tap] + $joint_offset}]
    paint_box metal2 $right_inner [expr {[stripe_y $tap] - $head_half}] $right_outer [expr {$joint + 0.25}]
    paint_box metal2 $left_outer [expr {$joint - 0.25}] $left_inner [expr {[stripe_y [expr {$tap + 1}]] + $head_half}]
}

# ladder ends
# Each end dummy has both heads on its end net, which crosses the ladder in the
# gap beside the dummy where no joint runs.
set bottom_dummy [stripe_y 0]
set top_dummy [stripe_y [expr {$taps + 2}]]
set bottom_bar [expr {$bottom_dummy + $pitch / 2.0}]
set top_bar [expr {$top_dummy - $pitch / 2.0}]
paint_box metal2 $left_outer [expr {$bottom_dummy - $head_half}] $left_inner [expr {[stripe_y 1] + $head_half}]
paint_box metal2 $right_inner [expr {$bottom_dummy - $head_half}] $right_outer [expr {$bottom_bar + 0.35}]
paint_box metal2 $left_outer [expr {$bottom_bar - 0.35}] $right_outer [expr {$bottom_bar + 0.35}]
paint_box metal2 $right_inner [expr {[stripe_y [expr {$taps + 1}]] - $head_half}] $right_outer [expr {$top_dummy + $head_half}]
paint_box metal2 $left_outer [expr {$top_bar - 0.35}] $left_inner [expr {$top_dummy + $head_half}]
paint_box metal2 $left_outer [expr {$top_bar - 0.35}] $right_outer [expr {$top_bar + 0.35}]

# RAILS
set array_bottom -4.5
set array_top [expr {$taps * $pitch + 4.5}]
foreach rail [list $vdd_rail $signal_vdd_rail] {
    paint_box metal1 [lindex $rail 0] $array_bottom [lindex $rail 1] $array_top
}
foreach rail [list $vss_rail $signal_vss_rail] {
    paint_box metal1 [lindex $rail 0] $array_bottom [lindex $rail 1] $array_top
    paint_box psd [lindex $rail 0] [expr {$array_bottom + 0.2}] [lindex $rail 1] [expr {$array_top - 0.2}]
    # The tie's contacts stop short of its ends, because Magic puts the cuts on a
    # fixed grid and can leave less Activ than Cnt.c asks for at an end.
    paint_box psc [lindex $rail 0] [expr {$array_bottom + 0.35}] [lindex $rail 1] [expr {$array_top - 0.35}]
}

# vdd rails joined in Metal3 below the array
set link [list [expr {$array_bottom - 1.95}] [expr {$array_bottom - 1.25}]]
foreach rail [list $vdd_rail $signal_vdd_rail] {
    paint_box metal1 [lindex $rail 0] [lindex $link 0] [lindex $rail 1] $array_bottom
    foreach via {via1 via2} {
        paint_box $via [lindex $rail 0] [lindex $link 0] [lindex $rail 1] [lindex $link 1]
    }
}
paint_box metal3 [lindex $vdd_rail 0] [lindex $link 0] [lindex $signal_vdd_rail 1] [lindex $link 1]

# MIM bottom plates, one vss sheet over the whole cell, fed from both vss rails at both ends
paint_box metal5 $left_outer $array_bottom $vinp_well_right $array_top
foreach rail [list $vss_rail $signal_vss_rail] {
    foreach y [list [expr {$array_bottom + 0.5}] [expr {$array_top - 2.5}]] {
        foreach via {via1 via2 via3 via4} {
            paint_box $via [lindex $rail 0] $y [lindex $rail 1] [expr {$y + 2.0}]
        }
    }
}

# bus lines, from the first row's source straps to the last
set bus_bottom [expr {[row_y 1] + [lindex $tap_strap 0]}]
set bus_top [expr {[row_y $taps] + [lindex $tap_strap 1]}]
set vinp_bar [expr {[row_y $taps] + [lindex $drain_strap 1] + 0.5}]
paint_box metal2 [lindex $vinn_line 0] $bus_bottom [lindex $vinn_line 1] $bus_top
foreach line $vinp_lines {
    paint_box metal3 [lindex $line 0] $bus_bottom [lindex $line 1] [expr {$vinp_bar + 0.8}]
}
paint_box metal3 $vinp_left $vinp_bar [lindex $vinp_tie 1] [expr {$vinp_bar + 0.8}]

# GATE ARRAY
# Sources face the tap strap below, drains face the comparator straps above.
# The refp gate pair sits outside the refn pair, and its strap runs in Metal3
# over the refn strap.
proc draw_gate {cell x yc nf l drain source} {
    global contact_pitch_extra half tap_strap drain_strap
    getcell $cell child 0 0 parent $x $yc
    set contact [expr {$l + $contact_pitch_extra}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + ($i - $nf / 2.0) * $contact}]
        if {$i % 2 == 0} {
            paint_finger $cx [expr {$yc - $half + 0.3}] [expr {$yc + [lindex $tap_strap 1]}] \
                [expr {$yc + [lindex $tap_strap 0]}] $source
        } else {
            paint_finger $cx [expr {$yc + $half - 0.3}] [expr {$yc + [lindex $drain_strap 0]}] \
                [expr {$yc + [lindex $drain_strap 1]}] $drain
        }
    }
}

# A finger runs in Metal2 from its contact column to the strap. A Metal3
# strap is reached through a Via2 across the whole strap.
proc paint_finger {cx from near far layer} {
    if {$layer eq "metal2"} {
        paint_box metal2 [expr {$cx - 0.1}] [expr {min($from, $far)}] [expr {$cx + 0.1}] [expr {max($from, $far)}]
    } else {
        paint_box metal2 [expr {$cx - 0.1}] [expr {min($from, $near)}] [expr {$cx + 0.1}] [expr {max($from, $near)}]
        paint_box via2 [expr {$cx - 0.25}] [expr {min($near, $far)}] [expr {$cx + 0.25}] [expr {max($near, $far)}]
    }
}

proc gate_bars {x0 x1 yc} {
    global half
    paint_box metal1 $x0 [expr {$yc + $half + 0.115}] $x1 [expr {$yc + $half + 0.5}]
    paint_box metal1 $x0 [expr {$yc - $half - 0.5}] $x1 [expr {$yc - $half - 0.115}]
}

set nmos_pad [expr {($nmos_nf / 2.0 - 0.5) * ($nmos_l + $contact_pitch_extra) + 0.215}]
set pmos_pad [expr {($pmos_nf / 2.0 - 0.5) * ($pmos_l + $contact_pitch_extra) + 0.215}]
set nmos_drain [expr {($nmos_nf / 2.0 - 1) * ($nmos_l + $contact_pitch_extra) + 0.1}]
set pmos_drain [expr {($pmos_nf / 2.0 - 1) * ($pmos_l + $contact_pitch_extra) + 0.1}]

for {set tap 1} {$tap <= $taps} {incr tap} {
    set yc [row_y $tap]
    set partner [expr {$taps + 1 - $tap}]

    draw_gate $nmos $nmos_p_x $yc $nmos_nf $nmos_l metal3 metal2
    draw_gate $nmos $nmos_n_x $yc $nmos_nf $nmos_l metal2 metal2
    draw_gate $pmos $pmos_n_x $yc $pmos_nf $pmos_l metal2 metal2
    draw_gate $pmos $pmos_p_x $yc $pmos_nf $pmos_l metal3 metal2

    # gates
    gate_bars [lindex $vdd_rail 0] [expr {$nmos_n_x + $nmos_pad}] $yc
    gate_bars [lindex $vss_rail 0] [expr {$pmos_p_x + $pmos_pad}] $yc

    # tap well
    paint_box nwell $well_left [expr {$yc - $half - 0.32}] $well_right [expr {$yc + $half + 0.32}]
    paint_box nsd $ntap_left [expr {$yc - $half}] $ntap_right [expr {$yc + $half}]
    paint_box nsc $ntap_left [expr {$yc - $half}] $ntap_right [expr {$yc + $half}]

    # straps
    set tap_y0 [expr {$yc + [lindex $tap_strap 0]}]
    set tap_y1 [expr {$yc + [lindex $tap_strap 1]}]
    paint_box metal2 $left_outer $tap_y0 $ntap_right $tap_y1
    paint_box metal1 $ntap_left $tap_y0 $ntap_right [expr {$yc + $half}]
    paint_box via1 $ntap_left $tap_y0 $ntap_right $tap_y1
    set drain_y0 [expr {$yc + [lindex $drain_strap 0]}]
    set drain_y1 [expr {$yc + [lindex $drain_strap 1]}]
    paint_box metal2 [expr {$nmos_n_x - $nmos_drain}] $drain_y0 [expr {$pmos_n_x + $pmos_drain}] $drain_y1
    paint_box metal3 [expr {$nmos_p_x - 0.25}] $drain_y0 [expr {$pmos_p_x + $pmos_drain + 0.15}] $drain_y1

    # mirror gates, sp of comparator tap and sn of comparator partner
    draw_gate $nmos $nmos_sp_x $yc $nmos_nf $nmos_l metal3 metal2
    draw_gate $nmos $nmos_sn_x $yc $nmos_nf $nmos_l metal2 metal2
    draw_gate $pmos $pmos_sn_x $yc $pmos_nf $pmos_l metal2 metal2
    draw_gate $pmos $pmos_sp_x $yc $pmos_nf $pmos_l metal3 metal2
    gate_bars [lindex $signal_vdd_rail 0] [expr {$nmos_sn_x + $nmos_pad}] $yc
    gate_bars [expr {$pmos_sn_x - $pmos_pad}] [expr {$pmos_sp_x + $pmos_pad}] $yc

    # bus wells
    foreach {left right tie} [list $vinn_well_left $vinn_well_right $vinn_tie $vinp_well_left $vinp_well_right $vinp_tie] {
        paint_box nwell $left [expr {$yc - $half - 0.32}] $right [expr {$yc + $half + 0.32}]
        paint_box nsd [lindex $tie 0] [expr {$yc - $half}] [lindex $tie 1] [expr {$yc + $half}]
        paint_box nsc [lindex $tie 0] [expr {$yc - $half}] [lindex $tie 1] [expr {$yc + $half}]
        paint_box metal1 [lindex $tie 0] $tap_y0 [lindex $tie 1] [expr {$yc + $half}]
        paint_box via1 [lindex $tie 0] $tap_y0 [lindex $tie 1] $tap_y1
    }
    foreach line $vinp_lines {
        paint_box via2 [lindex $line 0] $tap_y0 [lindex $line 1] $tap_y1
    }

    # bus and signal straps
    paint_box metal2 $vinp_left $tap_y0 [expr {$nmos_sp_x + $nmos_half - 0.05}] $tap_y1
    paint_box metal2 [expr {$nmos_sn_x - $nmos_half + 0.05}] $tap_y0 [lindex $vinn_line 1] $tap_y1
    paint_box metal2 [expr {$pmos_sp_x - $pmos_half + 0.05}] $tap_y0 [lindex $vinp_tie 1] $tap_y1
    paint_box metal2 [expr {$nmos_sn_x - $nmos_drain}] $drain_y0 [expr {$pmos_sn_x + $pmos_drain}] $drain_y1
    paint_box metal3 [expr {$nmos_sp_x - 0.25}] $drain_y0 [expr {$pmos_sp_x + $pmos_drain + 0.15}] $drain_y1

    # tap capacitor, top plate reached through a stack on the tap strap
    set joint [expr {$yc + $joint_offset}]
    set mim_x [expr {$tap % 2 ? $mim_left : $mim_right}]
    set stack_x [expr {$mim_x + $stack_reach}]
    getcell $mim child 0 0 parent $mim_x $joint
    box [expr {$stack_x - 0.85}] [expr {$joint - 0.85}] [expr {$stack_x + 0.85}] [expr {$joint + 0.85}]
    erase metal5
    foreach via {via2 via3 via4} {
        paint_box $via [expr {$stack_x - 0.4}] $tap_y0 [expr {$stack_x + 0.4}] $tap_y1
    }
    paint_box metal5 [expr {$stack_x - 0.6}] [expr {$joint - 0.6}] [expr {$stack_x + 0.6}] [expr {$joint + 0.6}]
    paint_box via5 [expr {$stack_x - 0.35}] [expr {$joint - 0.35}] [expr {$stack_x + 0.35}] [expr {$joint + 0.35}]
    paint_box metal6 [expr {$mim_x + $mim_side / 2.0 - 0.7}] [expr {$joint - 0.9}] \
        [expr {$stack_x + 0.9}] [expr {$joint + 0.9}]

    set drain_label($tap) [list $drain_y0 $drain_y1]
    set rn_label($partner) [list $drain_y0 $drain_y1]
    set tap_label($tap) [list $tap_y0 $tap_y1]
}

# PORTS
set port_index 0
port_label vdd metal1 {*}[lindex $vdd_rail 0] 0 [lindex $vdd_rail 1] 1
port_label vss metal1 [lindex $vss_rail 0] 0 [lindex $vss_rail 1] 1
port_label top metal2 $left_outer [expr {$top_bar - 0.35}] $right_outer [expr {$top_bar + 0.35}]
port_label bot metal2 $left_outer [expr {$bottom_bar - 0.35}] $right_outer [expr {$bottom_bar + 0.35}]
port_label t8 metal2 [lindex $vdd_rail 0] {*}[lindex $tap_label(8) 0] [lindex $vdd_rail 1] [lindex $tap_label(8) 1]
for {set index 1} {$index <= $taps} {incr index} {
    port_label rp$index metal3 $nmos_p_x [lindex $drain_label($index) 0] [expr {$nmos_p_x + 1}] [lindex $drain_label($index) 1]
}
for {set index 1} {$index <= $taps} {incr index} {
    port_label rn$index metal2 $nmos_n_x [lindex $rn_label($index) 0] [expr {$nmos_n_x + 1}] [lindex $rn_label($index) 1]
}

port_label vinp metal3 [lindex $vinp_tie 0] [lindex $tap_label(1) 0] [lindex $vinp_tie 1] [lindex $tap_label(1) 1]
port_label vinn metal2 [lindex $vinn_line 0] [lindex $tap_label(1) 0] [lindex $vinn_line 1] [lindex $tap_label(1) 1]
for {set index 1} {$index <= $taps} {incr index} {
    port_label sp$index metal3 $nmos_sp_x [lindex $drain_label($index) 0] [expr {$nmos_sp_x + 1}] [lindex $drain_label($index) 1]
}
for {set index 1} {$index <= $taps} {incr index} {
    port_label sn$index metal2 $nmos_sn_x [lindex $rn_label($index) 0] [expr {$nmos_sn_x + 1}] [lindex $rn_label($index) 1]
}

# TAP NAMES
# The other taps are named too, so that a bench can probe them on a layout that LVS does not match.
for {set index 1} {$index <= $taps} {incr index} {
    if {$index == 8} continue
    box [lindex $vdd_rail 0] {*}[lindex $tap_label($index) 0] [lindex $vdd_rail 1] [lindex $tap_label($index) 1]
    label t$index c metal2
}

# WRITE
select top cell
puts "refnet bbox [box values]"
cellname delete (UNNAMED)
writeall force
gds write refnet.gds
quit -noprompt
