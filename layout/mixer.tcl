# ============================================================================
# mixer.tcl    drawn Gilbert mixer, written to build/layout
# ============================================================================
# The p half lies at negative x and the n half is its mirror, so most shapes
# are drawn once with the side sign s (-1 for p, +1 for n).

set out_dir build/layout

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

# finger width, fingers per device, length
set quad_w      4.0
set quad_nf     4
set quad_l      0.15
set gm_w        5.0
set gm_nf       24
set gm_l        0.25
set bleed_w     2.5
set bleed_nf    16
set bleed_l     0.35

# gm units in ABBA order, dummy fingers
set gm_unit     12
set dummy_nf    2

# resistors and square MIMs
set load_rw     2.85
set load_rl     13.5
set deg_w       5.73
set deg_l       1.2
set bias_w      0.35
set bias_l      19
set load_c      15
set coupling_c  24

# spacing and wires
set island_gap  0.5
set gate_wire   0.8
set gate_pitch  2.5
set lo_wire     0.3
set tail_wire   0.44
set lo_reach    1.2

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc mrect {s layer x1 y1 x2 y2} {
    rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
}

proc via {type x1 y1 x2 y2 {grow 0.06}} {
    foreach metal [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] {
        rect $metal [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc mvia {s type x1 y1 x2 y2 {grow 0.06}} {
    via $type [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2 $grow
}

proc stack {s types x1 y1 x2 y2} {
    foreach type $types {
        mvia $s $type $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc device {name gencell x y orient args} {
    global made
    set key "$gencell $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    load mixer
    box 0 0 0 0
    getcell $made($key) {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# tap ring on centre lines
# Its contacts stop short of the corners, as in the kit's own guard rings.
proc ring {kind x1 y1 x2 y2 mw} {
    lassign [dict get {n {nsd nsc} p {psd psc}} $kind] tap contact
    if {$kind eq "n"} {
        rect nwell [expr {$x1 - 0.265}] [expr {$y1 - 0.265}] [expr {$x2 + 0.265}] [expr {$y2 + 0.265}]
    }
    set h [expr {$mw / 2.0}]
    foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set ix [expr {$ay == $by ? 0.48 : 0}]
        set iy [expr {$ay == $by ? 0 : 0.48}]
        foreach layer [list $tap locali] {
            rect $layer [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
        }
        foreach layer [list $contact mcon] {
            rect $layer [expr {$ax - 0.085 + $ix}] [expr {$ay - 0.085 + $iy}] \
                [expr {$bx + 0.085 - $ix}] [expr {$by + 0.085 - $iy}]
        }
        rect metal1 [expr {$ax - $h}] [expr {$ay - $h}] [expr {$bx + $h}] [expr {$by + $h}]
    }
}

# ----------------------------------------------------------------------------
# Multi-finger MOS geometry
# ----------------------------------------------------------------------------
# Stripe 0 is at the left end of an upright device. Under a length of
# 0.26 um the gate pads alternate, even fingers at the bottom and odd ones
# at the top. A device turned by 90 degrees has stripe 0 at the top and
# the even fingers' pads on the left.

# finger pitch, with short gates spaced as if 0.19 um long
proc pitch {l} {return [expr {max($l, 0.19) + 0.29}]}
proc stripe_x {xc nf l k} {return [expr {$xc + ($k - $nf / 2.0) * [pitch $l]}]}
proc finger_x {xc nf l i} {return [expr {$xc + ($i + 0.5 - $nf / 2.0) * [pitch $l]}]}
proc half_width {nf l} {return [expr {$nf / 2.0 * [pitch $l] + 0.145}]}
proc turned_y {yc nf l k} {return [expr {$yc - ($k - $nf / 2.0) * [pitch $l]}]}
proc turned_finger_y {yc nf l i} {return [expr {$yc - ($i + 0.5 - $nf / 2.0) * [pitch $l]}]}

proc every {from to step} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} {lappend list $k}
    return $list
}

# first metal on a bare stripe, from y1 to y2
# The gm and bleed devices are drawn without the generator's stripe metal,
# so that a track crosses only the local interconnect of stripes it does not take.
proc strap {x y1 y2} {
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

# track on metal2 or metal3 over the listed stripes of an upright device
proc bus {xc nf l stripes y1 y2 x1 x2 {layer metal2}} {
    foreach k $stripes {
        set x [stripe_x $xc $nf $l $k]
        rect metal1 [expr {$x - 0.18}] [expr {$y1 - 0.06}] [expr {$x + 0.18}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        if {$layer eq "metal3"} {
            rect metal2 [expr {$x - 0.21}] [expr {$y1 - 0.08}] [expr {$x + 0.21}] [expr {$y2 + 0.08}]
            rect via2 [expr {$x - 0.15}] [expr {$y1 - 0.02}] [expr {$x + 0.15}] [expr {$y2 + 0.02}]
        }
    }
    set margin [expr {$layer eq "metal3" ? 0.08 : 0.06}]
    rect $layer $x1 [expr {$y1 - $margin}] $x2 [expr {$y2 + $margin}]
}

# bottom poly bar, pad contacts and pad bar of an upright run
# They feed every finger from the bottom, where the even ones have pads; the
# odd fingers' pads at the top are left off first metal.
proc bottom_gate {xc yc w nf l first last} {
    set x1 [expr {[finger_x $xc $nf $l $first] - ($first % 2 == 0 ? 0.165 : $l / 2.0)}]
    set x2 [expr {[finger_x $xc $nf $l $last] + ($last % 2 == 0 ? 0.165 : $l / 2.0)}]
    rect poly $x1 [expr {$yc - $w / 2.0 - 0.44}] $x2 [expr {$yc - $w / 2.0 - 0.11}]
    set x1 [expr {[finger_x $xc $nf $l $first] - 0.145}]
    set x2 [expr {[finger_x $xc $nf $l $last] + 0.145}]
    rect metal1 $x1 [expr {$yc - $w / 2.0 - 0.45}] $x2 [expr {$yc - $w / 2.0 - 0.16}]
    set y [expr {$yc - $w / 2.0 - 0.275}]
    for {set i $first} {$i <= $last} {incr i 2} {
        set x [finger_x $xc $nf $l $i]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# poly bar, pad contacts and pad bar of a turned run on side s, out to x_bus
# The pair is drawn without pad contacts, so that the pads at the far end
# of each run stay off first metal.
proc side_gate {xc yc w nf l first last s x_bus} {
    set parity [expr {$s < 0 ? 0 : 1}]
    set y1 [expr {[turned_finger_y $yc $nf $l $first] + ($first % 2 == $parity ? 0.165 : $l / 2.0)}]
    set y2 [expr {[turned_finger_y $yc $nf $l $last] - ($last % 2 == $parity ? 0.165 : $l / 2.0)}]
    rect poly [expr {$xc + $s * ($w / 2.0 + 0.11)}] $y1 [expr {$xc + $s * ($w / 2.0 + 0.44)}] $y2
    set y1 [expr {[turned_finger_y $yc $nf $l $first] + 0.145}]
    set y2 [expr {[turned_finger_y $yc $nf $l $last] - 0.145}]
    rect metal1 [expr {$xc + $s * ($w / 2.0 + 0.16)}] $y1 $x_bus $y2
    set x [expr {$xc + $s * ($w / 2.0 + 0.275)}]
    for {set i $first} {$i <= $last} {incr i} {
        if {$i % 2 != $parity} {continue}
        set y [turned_finger_y $yc $nf $l $i]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# via stacks up to a metal3 column at x over the listed stripes of a turned device
proc column {yc nf l stripes x} {
    foreach k $stripes {
        set y [turned_y $yc $nf $l $k]
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.18}] [expr {$x + 0.19}] [expr {$y + 0.18}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
        rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# two-finger dummy under a metal1 plate, tied to y_tie, upright or turned
proc dummy {name x y w l y_tie {orient {}}} {
    global dummy_nf
    device $name sky130_fd_pr__nfet_01v8 $x $y $orient w $w l $l nf $dummy_nf guard 0
    set across [expr {[half_width $dummy_nf $l] - 0.03}]
    set along  [expr {$w / 2.0 + 0.45}]
    if {$orient eq "90"} {lassign [list $along $across] across along}
    rect metal1 [expr {$x - $across}] [expr {min($y - $along, $y_tie)}] \
        [expr {$x + $across}] [expr {max($y + $along, $y_tie)}]
}

# ABBA order of units
proc first_device {i} {return [expr {$i % 4 == 0 || $i % 4 == 3}]}

# ----------------------------------------------------------------------------
# Resistor and MIM geometry
# ----------------------------------------------------------------------------

proc res_name {w} {return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]}
proc res_x {w nx k} {return [expr {($k - ($nx - 1) / 2.0) * ($w + 0.48)}]}
proc res_ring_x {w nx} {return [expr {($nx - 1) / 2.0 * ($w + 0.48) + $w / 2.0 + 0.65}]}
proc res_ring_y {l} {return [expr {$l / 2.0 + 2.73}]}

# end pad of a strip
proc res_pad {x yc w l sign} {
    set half [expr {max($w / 2.0 - 0.05, 0.125)}]
    set y1 [expr {$yc + $sign * ($l / 2.0 + 0.05)}]
    set y2 [expr {$yc + $sign * ($l / 2.0 + 1.95)}]
    return [list [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

# MIM bottom plate half width
# The capm, and so the top plate, lies 0.73 um off the MIM's own centre.
proc mim_half {c} {return [expr {$c / 2.0 + 0.93}]}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

if {$gm_nf % $gm_unit || $gm_unit % 2 || $quad_nf % 2 || $bleed_nf % 2} {
    error "finger counts must be even and gm_nf a multiple of gm_unit"
}

# gm row
set gm_units   [expr {2 * $gm_nf / $gm_unit}]
set unit_half  [half_width $gm_unit $gm_l]
set gdum_half  [half_width $dummy_nf $gm_l]
set unit_pitch [expr {2 * $unit_half + $island_gap}]
set gm_half    [expr {$gm_units * $unit_half + ($gm_units - 1) * $island_gap / 2.0 \
                      + $island_gap + 2 * $gdum_half}]
set row_end    [expr {$gm_units * $unit_half + ($gm_units - 1) * $island_gap / 2.0}]

# quad: two turned pairs stacked, tail_p above, with dummies at both ends
set pair_nf    [expr {2 * $quad_nf}]
set pair_half  [half_width $pair_nf $quad_l]
set qdum_half  [half_width $dummy_nf $quad_l]
set x_lo       [expr {$quad_w / 2.0 + $lo_reach}]
set qr_x       [expr {$x_lo + 1.3}]
set x_tail     1.6
set x_bb_track 0.42

# bleed
set bleed_all  [expr {2 * $bleed_nf}]
set bleed_half [half_width $bleed_all $bleed_l]
set wr_x       [expr {$bleed_half + 1.4}]

# resistors, MIMs and columns
set x_source   [expr {[res_x $deg_w 2 1] + $deg_w / 2.0 - 0.7}]
set x_feed     [expr {[res_ring_x $deg_w 2] + 1.5}]
set cc_half    [mim_half $coupling_c]
set x_cc       [expr {[res_ring_x $bias_w 2] + 0.6 + $cc_half}]
set x_bb       [expr {[res_ring_x $load_rw 4] - 0.615}]
set cl_half    [mim_half $load_c]
set x_cl       [expr {max([res_ring_x $load_rw 4] + 1.2, $x_bb + 1.7) + $cl_half}]
set x_tab      [expr {max($x_cl, $wr_x + 1.6)}]
set nr_x       [expr {max($gm_half, $x_tab + 1.0) + 0.8}]
set edge       [expr {max($x_cc + $cc_half, $x_cl + $cl_half, $nr_x + 0.25) + 0.5}]

set cc_row     [expr {max($coupling_c / 2.0 + 0.2, [res_ring_y $bias_l])}]
set y_cc       [expr {$cc_row + 1.0}]
set y_strap1   [expr {$y_cc + $cc_row + 0.8}]
set y_strap2   [expr {$y_strap1 + 2.5}]
set y_rs       [expr {$y_strap2 + 0.8 + [res_ring_y $deg_l]}]
set y_nr1      [expr {$y_rs + [res_ring_y $deg_l] + 1.0}]
set y_gate_n   [expr {$y_nr1 + 0.9 + $gate_wire / 2.0}]
set y_gate_p   [expr {$y_gate_n + $gate_pitch}]
set y_gm       [expr {$y_gate_p + $gate_wire / 2.0 + 0.7 + 0.45 + $gm_w / 2.0}]
set y_nr2      [expr {$y_gm + $gm_w / 2.0 + 1.1}]
set y_qd1      [expr {$y_nr2 + 0.75 + $qdum_half}]
set y_qn       [expr {$y_qd1 + $qdum_half + $island_gap + $pair_half}]
set y_qp       [expr {$y_qn + 2 * $pair_half + $island_gap}]
set y_q        [expr {($y_qn + $y_qp) / 2.0}]
set y_qd2      [expr {$y_qp + $pair_half + $island_gap + $qdum_half}]
set y_nr3      [expr {$y_qd2 + $qdum_half + 0.75}]
set y_jog      [expr {$y_nr3 + 0.85}]
set y_wr1      [expr {$y_jog + 0.95}]
set y_b        [expr {$y_wr1 + 1.3 + $bleed_w / 2.0}]
set y_wr2      [expr {$y_b + $bleed_w / 2.0 + 0.9}]
set y_rail1    [expr {$y_wr2 - 0.25}]
set y_rail2    [expr {$y_rail1 + 2.5}]
set load_row   [expr {max([res_ring_y $load_rl], $load_c / 2.0 + 0.2)}]
set y_rl       [expr {$y_rail2 + 0.6 + $load_row}]
set y_top      [expr {$y_rl + $load_row + 1.0}]

# gm row bands from the bottom of the fingers: tail_p, source_p, source_n, tail_n
set gm_bottom  [expr {$y_gm - $gm_w / 2.0}]
set band_tp    [list [expr {$gm_bottom + 0.45}] [expr {$gm_bottom + 0.85}]]
set band_sp    [list [expr {$gm_bottom + 1.35}] [expr {$gm_bottom + 2.25}]]
set band_sn    [list [expr {$gm_bottom + 2.75}] [expr {$gm_bottom + 3.65}]]
set band_tn    [list [expr {$gm_bottom + 4.15}] [expr {$gm_bottom + 4.55}]]

cellname create mixer
load mixer

# ----------------------------------------------------------------------------
# Coupling MIMs and gate bias resistors
# ----------------------------------------------------------------------------
# top plates rf, bottom plates gate

device RG [res_name $bias_w] 0 $y_cc {} w $bias_w l $bias_l nx 2 viagt 100
rect metal1 -0.5 [expr {$y_cc + [res_ring_y $bias_l] - 0.2}] 0.5 [expr {$y_strap1 + 0.1}]
foreach s {-1 1} side {p n} k {0 1} {
    device CC$side sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x_cc}] $y_cc [expr {$s > 0 ? "h" : ""}] \
        w $coupling_c l $coupling_c

    # rf from the bottom edge
    set x_top [expr {$x_cc + 0.73}]
    mrect $s metal4 [expr {$x_top - 2.0}] 0 [expr {$x_top + 2.0}] [expr {$y_cc - $coupling_c / 2.0 + 1.0}]
    pin rf_$side metal4 [expr {$s * $x_top}] 0.3

    # bias resistor to bottom plate
    lassign [res_pad [res_x $bias_w 2 $k] $y_cc $bias_w $bias_l 1] x1 y1 x2 y2
    set xr [expr {abs($x1 + $x2) / 2.0}]
    set x_edge [expr {$x_cc - $cc_half}]
    mvia $s via1 [expr {$xr - 0.13}] [expr {$y1 + 0.2}] [expr {$xr + 0.13}] [expr {$y2 - 0.2}]
    mvia $s via2 [expr {$xr - 0.16}] [expr {$y1 + 0.2}] [expr {$xr + 0.16}] [expr {$y2 - 0.2}]
    mrect $s metal3 [expr {$xr - 0.22}] [expr {$y1 + 0.14}] [expr {$x_edge + 0.5}] [expr {$y2 - 0.14}]
    mrect $s metal3 $x_edge [expr {min($y1, $y_cc + $coupling_c / 2.0 - 0.5)}] \
        [expr {$x_edge + 0.5}] [expr {$y2 - 0.14}]

    # bottom plate to gate track
    # Both feeds rise past the upper track, so each crosses the other gate once.
    set y_track [expr {$s < 0 ? $y_gate_p : $y_gate_n}]
    set half [expr {$gate_wire / 2.0}]
    mrect $s metal3 [expr {$x_feed - 0.5}] [expr {$y_cc + $coupling_c / 2.0 - 0.5}] \
        [expr {$x_feed + 0.5}] [expr {$y_gate_p + $half}]
    mvia $s via2 [expr {$x_feed - 0.44}] [expr {$y_track - $half + 0.06}] \
        [expr {$x_feed + 0.44}] [expr {$y_track + $half - 0.06}]
}

# mix_vg
lassign [res_pad [res_x $bias_w 2 0] $y_cc $bias_w $bias_l -1] x1 y1 x2 y2
rect metal1 $x1 $y1 [expr {-$x1}] $y2
rect metal1 -0.5 0 0.5 $y2
pin mix_vg metal1 0 0.3

# ----------------------------------------------------------------------------
# Ground strap and degeneration
# ----------------------------------------------------------------------------

rect metal1 [expr {-$edge}] $y_strap1 $edge $y_strap2
pin vss metal1 [expr {$edge - 0.5}] [expr {($y_strap1 + $y_strap2) / 2.0}]

device RS [res_name $deg_w] 0 $y_rs {} w $deg_w l $deg_l nx 2 viagb 100
foreach k {0 1} {
    set x [res_x $deg_w 2 $k]
    lassign [res_pad $x $y_rs $deg_w $deg_l -1] x1 y1 x2 y2
    set half [expr {min($deg_w / 2.0 - 0.05, 1.4)}]
    rect metal1 [expr {$x - $half}] [expr {$y_strap2 - 0.1}] [expr {$x + $half}] $y2
}

# ----------------------------------------------------------------------------
# gm row
# ----------------------------------------------------------------------------
# Each unit's stripes carry first metal only where no track of the other
# device's tail runs: MGP sources below the tail_n band, MGN sources above
# the tail_p band, each drain over its own tail and source bands. Source
# stripes keep about 1 um of bare local interconnect at one end only.

ring p [expr {-$nr_x}] $y_nr1 $nr_x $y_nr2 0.5
foreach s {-1 1} {
    mrect $s metal1 [expr {$nr_x - 0.5}] [expr {$y_strap2 - 0.1}] [expr {$nr_x + 0.5}] $y_nr1
}

set x [expr {-$gm_half + $gdum_half}]
dummy DGL $x $y_gm $gm_w $gm_l $y_nr1
dummy DGR [expr {-$x}] $y_gm $gm_w $gm_l $y_nr1

set last [expr {$gm_unit - 1}]
set stubs {{} {}}
for {set i 0} {$i < $gm_units} {incr i} {
    set side [expr {[first_device $i] ? 0 : 1}]
    set x [expr {-$row_end + $unit_half + $i * $unit_pitch}]
    device MG$i sky130_fd_pr__nfet_01v8 $x $y_gm {} w $gm_w l $gm_l nf $gm_unit guard 0 \
        viasrc 0 viadrn 0 viagate 0
    if {$side == 0} {
        set spans [list [list $gm_bottom [lindex $band_tn 0]] \
                        [list [expr {[lindex $band_tp 0] - 0.1}] [lindex $band_sp 1]]]
        set bands [list $band_sp $band_tp]
    } else {
        set spans [list [list [lindex $band_tp 1] [expr {$gm_bottom + $gm_w}]] \
                        [list [lindex $band_sn 0] [expr {[lindex $band_tn 1] + 0.3}]]]
        set bands [list $band_sn $band_tn]
    }
    foreach first {0 1} span $spans band $bands {
        set stripes [every $first $gm_unit 2]
        lassign $span y1 y2
        foreach k $stripes {
            strap [stripe_x $x $gm_unit $gm_l $k] [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
        }
        lassign $band y1 y2
        bus $x $gm_unit $gm_l $stripes [expr {$y1 + 0.06}] [expr {$y2 - 0.06}] \
            [expr {$x - $unit_half}] [expr {$x + $unit_half}]
    }
    bottom_gate $x $y_gm $gm_w $gm_unit $gm_l 0 $last
    lset stubs $side end+1 $x
}

# bands over the units
set x1 [expr {-$row_end - 0.05}]
foreach band [list $band_tp $band_sp $band_sn $band_tn] {
    lassign $band y1 y2
    rect metal2 $x1 $y1 [expr {-$x1}] $y2
}

# gate tracks and stubs
# Every stub reaches across both tracks, so that both gates see equal wiring.
set y_pad [expr {$y_gm - $gm_w / 2.0 - 0.45}]
set half [expr {$gate_wire / 2.0}]
set span [expr {[lindex $stubs 0 end] + 0.25}]
foreach y [list $y_gate_p $y_gate_n] {
    rect metal2 [expr {-$span}] [expr {$y - $half}] $span [expr {$y + $half}]
}
foreach side {0 1} y_track [list $y_gate_p $y_gate_n] {
    foreach x [lindex $stubs $side] {
        rect metal1 [expr {$x - 0.25}] [expr {$y_gate_n - $half - 0.1}] [expr {$x + 0.25}] $y_pad
        via via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
    }
}

# sources to degeneration
foreach s {-1 1} band [list $band_sp $band_sn] {
    lassign $band y1 y2
    mvia $s via2 [expr {$x_source - 0.3}] [expr {$y1 + 0.06}] [expr {$x_source + 0.3}] [expr {$y2 - 0.06}]
    lassign [res_pad [expr {$s * $x_source}] $y_rs $deg_w $deg_l 1] x1 ry1 x2 ry2
    stack $s {via1 via2} [expr {$x_source - 0.54}] [expr {$ry1 + 0.15}] [expr {$x_source + 0.54}] [expr {$ry2 - 0.15}]
    mrect $s metal3 [expr {$x_source - 0.6}] [expr {$ry1 + 0.09}] [expr {$x_source + 0.6}] [expr {$ry2 + 0.5}]
    mrect $s metal3 [expr {$x_source - 0.4}] $ry2 [expr {$x_source + 0.4}] $y2
}

# ----------------------------------------------------------------------------
# Quad
# ----------------------------------------------------------------------------
# Each pair is turned so that its gates end left and right: lo_p feeds the
# outer units (MQ1 above, MQ4 below) from the left, lo_n the inner units
# (MQ2, MQ3) from the right, and the two LO wires are mirror images.
# bb_p takes MQ1 above and MQ3 below, bb_n the other two.

ring p [expr {-$qr_x}] $y_nr2 $qr_x $y_nr3 0.5
dummy DQB 0 $y_qd1 $quad_w $quad_l $y_nr2 90
dummy DQT 0 $y_qd2 $quad_w $quad_l $y_nr3 90

set runs {{1 0 1} {0 2 5} {1 6 7}}
foreach side {p n} yc [list $y_qp $y_qn] {
    device MQ$side sky130_fd_pr__nfet_01v8 0 $yc 90 w $quad_w l $quad_l nf $pair_nf guard 0 viagate 0

    # tails
    set s_tail [expr {$side eq "p" ? -1 : 1}]
    set x [expr {$s_tail * $x_tail}]
    column $yc $pair_nf $quad_l [every 0 $pair_nf 2] $x

    # drains to the bb tracks
    foreach run $runs {
        lassign $run outer first last
        set bb_left [expr {($side eq "p") == $outer}]
        set x [expr {($bb_left ? -1 : 1) * $x_bb_track}]
        column $yc $pair_nf $quad_l [every [expr {$first + 1}] $last 2] $x
        set s_lo [expr {$outer ? -1 : 1}]
        side_gate 0 $yc $quad_w $pair_nf $quad_l $first $last $s_lo [expr {$s_lo * ($x_lo + 0.15)}]
    }
}

# LO buses of equal length, each port just outside the quad ring
set lo_top    [expr {[turned_finger_y $y_qp $pair_nf $quad_l 0] + 0.145}]
set lo_bottom [expr {[turned_finger_y $y_qn $pair_nf $quad_l [expr {$pair_nf - 1}]] - 0.145}]
foreach s {-1 1} name {lo_p lo_n} {
    mrect $s metal1 [expr {$x_lo - 0.15}] $lo_bottom [expr {$x_lo + 0.15}] $lo_top
    set x [expr {$s * $x_lo}]
    via via1 [expr {$x - 0.13}] [expr {$y_q - 0.13}] [expr {$x + 0.13}] [expr {$y_q + 0.13}]
    mrect $s metal2 [expr {$x_lo - 0.19}] [expr {$y_q - $lo_wire / 2.0}] \
        [expr {$qr_x + 0.6}] [expr {$y_q + $lo_wire / 2.0}]
    pin $name metal2 [expr {$s * ($qr_x + 0.45)}] $y_q
}

# bb tracks up to the jog
foreach s {-1 1} {
    mrect $s metal3 [expr {$x_bb_track - 0.22}] [turned_y $y_qn $pair_nf $quad_l $pair_nf] \
        [expr {$x_bb_track + 0.22}] [expr {$y_jog + 0.25}]
    mvia $s via2 [expr {$x_bb_track - 0.15}] [expr {$y_jog - 0.15}] [expr {$x_bb_track + 0.15}] [expr {$y_jog + 0.15}]
}

# ----------------------------------------------------------------------------
# Bleed PMOS in its n-well ring
# ----------------------------------------------------------------------------
# one diffusion, ABBA drains, MBP first, gate pads at the bottom only
# Sources rise on first metal into the ring. tail_p runs on metal2 over the
# bottom of the fingers and tail_n on metal3 above it.

ring n [expr {-$wr_x}] $y_wr1 $wr_x $y_wr2 0.5

# The generator lifts a device without top gate pads by 0.18 um.
set lift 0.18
device MB sky130_fd_pr__pfet_01v8 0 [expr {$y_b - $lift}] {} w $bleed_w l $bleed_l nf $bleed_all \
    guard 0 topc 0 viasrc 0 viadrn 0
set b_bottom   [expr {$y_b - $bleed_w / 2.0}]
set bleed_tp   [list [expr {$b_bottom + 0.35}] [expr {$b_bottom + 0.67}]]
set bleed_tn   [list [expr {$b_bottom + 1.25}] [expr {$b_bottom + 1.57}]]
set drains {{} {}}
for {set i 0} {$i < $bleed_nf} {incr i} {
    lset drains [expr {[first_device $i] ? 0 : 1}] end+1 [expr {2 * $i + 1}]
}
foreach k [every 0 $bleed_all 2] {
    set x [stripe_x 0 $bleed_all $bleed_l $k]
    strap $x [expr {$b_bottom + 2.0}] [expr {$b_bottom + $bleed_w - 0.1}]
    rect metal1 [expr {$x - 0.115}] [expr {$b_bottom + 2.0}] [expr {$x + 0.115}] $y_wr2
}
foreach k [lindex $drains 0] {
    strap [stripe_x 0 $bleed_all $bleed_l $k] [lindex $bleed_tp 0] [lindex $bleed_tp 1]
}
foreach k [lindex $drains 1] {
    strap [stripe_x 0 $bleed_all $bleed_l $k] [lindex $bleed_tn 0] [lindex $bleed_tn 1]
}
set x1 [expr {[stripe_x 0 $bleed_all $bleed_l 0] - 0.2}]
bus 0 $bleed_all $bleed_l [lindex $drains 0] {*}$bleed_tp $x1 [expr {-$x1}]
bus 0 $bleed_all $bleed_l [lindex $drains 1] {*}$bleed_tn $x1 [expr {-$x1}] metal3

# gate bar and mix_vbleed
set x2 [expr {[finger_x 0 $bleed_all $bleed_l [expr {$bleed_all - 1}]] + 0.155}]
set y_bar [expr {$b_bottom - 0.35}]
rect metal1 [expr {-$x2}] [expr {$b_bottom - 0.495}] $x2 [expr {$b_bottom - 0.205}]
set x_link [expr {$x2 + 0.3}]
rect metal1 $x2 [expr {$b_bottom - 0.495}] [expr {$x_link + 0.3}] [expr {$b_bottom - 0.205}]
via via1 [expr {$x_link - 0.13}] [expr {$y_bar - 0.13}] [expr {$x_link + 0.13}] [expr {$y_bar + 0.13}]
rect metal2 [expr {$x_link - 0.19}] [expr {$y_bar - 0.2}] $edge [expr {$y_bar + 0.2}]
pin mix_vbleed metal2 [expr {$edge - 0.3}] $y_bar

# tail columns from the gm row through the quad to the bleed
# tail_n joins its metal3 band directly, tail_p drops onto metal2.
foreach s {-1 1} gm_band [list $band_tp $band_tn] top_band [list $bleed_tp $bleed_tn] {
    set x [expr {$s * $x_tail}]
    lassign $gm_band y1 y2
    rect metal3 [expr {$x - $tail_wire / 2.0}] $y1 [expr {$x + $tail_wire / 2.0}] [lindex $top_band 1]
    via via2 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]
    if {$s < 0} {
        lassign $top_band y1 y2
        via via2 [expr {$x - 0.15}] [expr {$y1 + 0.02}] [expr {$x + 0.15}] [expr {$y2 - 0.02}]
    }
}

# ----------------------------------------------------------------------------
# Load: resistors between dummies, MIMs outside them
# ----------------------------------------------------------------------------

rect metal1 [expr {-$edge}] $y_rail1 $edge $y_rail2
pin vdd metal1 [expr {$edge - 0.5}] [expr {($y_rail1 + $y_rail2) / 2.0}]

# dummy strips shorted to vdd
# Every foot is kept under 3 um wide, so that the normal metal1 spacing holds.
device RL [res_name $load_rw] 0 $y_rl {} w $load_rw l $load_rl nx 4
set half [expr {min($load_rw / 2.0 - 0.05, 1.4)}]
foreach k {0 1 2 3} {
    set x [res_x $load_rw 4 $k]
    set sign [expr {$k == 0 || $k == 3 ? 1 : -1}]
    lassign [res_pad $x $y_rl $load_rw $load_rl $sign] x1 y1 x2 y2
    rect metal1 [expr {$x - $half}] [expr {$y_rail2 - 0.1}] [expr {$x + $half}] $y2
}

# Each MIM is flipped so that its bottom plate strip lies on the outer side,
# away from the metal4 feed of its top plate.
foreach s {-1 1} side {p n} k {1 2} {
    device CL$side sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x_cl}] $y_rl [expr {$s < 0 ? "h" : ""}] \
        w $load_c l $load_c

    # bb from the quad: out at the jog, up on metal4 over the bleed
    mrect $s metal2 [expr {$x_bb_track - 0.25}] [expr {$y_jog - 0.25}] [expr {$x_bb + 0.3}] [expr {$y_jog + 0.25}]
    stack $s {via2 via3} [expr {$x_bb - 0.16}] [expr {$y_jog - 0.16}] [expr {$x_bb + 0.16}] [expr {$y_jog + 0.16}]
    mrect $s metal3 [expr {$x_bb - 0.3}] [expr {$y_jog - 0.25}] [expr {$x_bb + 0.3}] [expr {$y_jog + 0.25}]
    mrect $s metal4 [expr {$x_bb - 0.3}] [expr {$y_jog - 0.25}] [expr {$x_bb + 0.3}] [expr {$y_rail2 + 1.0}]
    mvia $s via3 [expr {$x_bb - 0.16}] [expr {$y_rail2 + 0.5}] [expr {$x_bb + 0.16}] [expr {$y_rail2 + 0.9}]
    mrect $s metal3 [expr {$x_bb - 0.5}] [expr {$y_rail2 + 0.4}] [expr {$x_bb + 0.5}] $y_top
    pin bb_$side metal3 [expr {$s * $x_bb}] [expr {$y_top - 0.3}]

    # to load resistor and MIM
    lassign [res_pad [res_x $load_rw 4 $k] $y_rl $load_rw $load_rl 1] x1 y1 x2 y2
    set xr [expr {abs($x1 + $x2) / 2.0}]
    stack $s {via1 via2} [expr {$xr - 1.0}] [expr {$y1 + 0.3}] [expr {$xr + 1.0}] [expr {$y2 - 0.3}]
    mrect $s metal3 [expr {$xr - 1.06}] [expr {$y1 + 0.24}] [expr {$x_bb + 0.5}] [expr {$y2 - 0.24}]
    mvia $s via3 [expr {$x_bb - 0.16}] [expr {$y_rl - 1.0}] [expr {$x_bb + 0.16}] [expr {$y_rl + 1.0}]
    mrect $s metal4 [expr {$x_bb - 0.3}] [expr {$y_rl - 1.5}] [expr {$x_cl - 2.0}] [expr {$y_rl + 1.5}]

    # bottom plate to NMOS ring
    mrect $s metal3 [expr {$x_tab - 1.0}] [expr {$y_nr2 - 0.25}] [expr {$x_tab + 1.0}] \
        [expr {$y_rl - $load_c / 2.0 + 0.5}]
    stack $s {via1 via2} [expr {$x_tab - 0.8}] [expr {$y_nr2 - 0.15}] [expr {$x_tab + 0.8}] [expr {$y_nr2 + 0.15}]
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

select clear
set order 1
foreach name {rf_p rf_n lo_p lo_n bb_p bb_n mix_vg mix_vbleed vdd vss} {
    findlabel $name
    port make $order
    incr order
}
file mkdir $out_dir
gds write $out_dir/mixer.gds
puts "wrote $out_dir/mixer.gds"
quit -noprompt
