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

# gm island and dummy fingers
set gm_unit     4
set dummy_nf    2

# resistors and square MIMs
set load_rw     2.85
set load_rl     14
set deg_w       5.73
set deg_l       1.2
set bias_w      0.35
set bias_l      19
set load_c      15
set coupling_c  24

# spacing and wires
set island_gap  0.5
set quad_gap    2.4
set gate_wire   0.8
set lo_wire     0.6

# Every lower gate pad gets a stub this long, across both gate tracks of the
# gm row or both LO tracks of the quad, so that both nets see equal wiring.
set reach       2.8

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

proc device {name gencell x y flip args} {
    global made
    set key "$gencell $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    load mixer
    box 0 0 0 0
    getcell $made($key) {*}[expr {$flip ? "h" : ""}] child 0 0 parent [um $x] [um $y]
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
# The generator puts a metal1 stripe on every diffusion, stripe 0 at the left
# end. Under a length of 0.26 um its gate pads alternate, even fingers at the
# bottom and odd ones at the top. A track is a metal2 bus over the fingers.

# finger pitch, with short gates spaced as if 0.19 um long
proc pitch {l} {return [expr {max($l, 0.19) + 0.29}]}
proc stripe_x {xc nf l k} {return [expr {$xc + ($k - $nf / 2.0) * [pitch $l]}]}
proc finger_x {xc nf l i} {return [expr {$xc + ($i + 0.5 - $nf / 2.0) * [pitch $l]}]}
proc half_width {nf l} {return [expr {$nf / 2.0 * [pitch $l] + 0.145}]}

proc every {from to step} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} {lappend list $k}
    return $list
}

# via span of track i of n
proc track {yc w n i} {
    set height [expr {min(($w - 0.3 - ($n - 1) * 0.25) / $n, 0.9)}]
    if {$height < 0.38} {error "fingers of $w um are too narrow for $n tracks"}
    set gap [expr {$n > 1 ? ($w - 0.3 - $n * $height) / ($n - 1) : 0}]
    set y1 [expr {$yc - $w / 2.0 + 0.15 + $i * ($height + $gap)}]
    return [list [expr {$y1 + 0.06}] [expr {$y1 + $height - 0.06}]]
}

# track over the listed stripes
proc bus {xc nf l stripes span x1 x2} {
    lassign $span y1 y2
    foreach k $stripes {
        set x [stripe_x $xc $nf $l $k]
        rect metal1 [expr {$x - 0.18}] [expr {$y1 - 0.06}] [expr {$x + 0.18}] [expr {$y2 + 0.06}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    rect metal2 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
}

# via2 onto a metal3 column
proc drop {span x1 x2} {
    lassign $span y1 y2
    via via2 [expr {$x1 + 0.06}] $y1 [expr {$x2 - 0.06}] $y2
}

# poly bars over both pad rows
# They feed every finger from both ends, since its own pad is at one end only.
proc poly_run {xc yc w nf l first last} {
    foreach sign {-1 1} parity {0 1} {
        set x1 [expr {[finger_x $xc $nf $l $first] - ($first % 2 == $parity ? 0.165 : $l / 2.0)}]
        set x2 [expr {[finger_x $xc $nf $l $last] + ($last % 2 == $parity ? 0.165 : $l / 2.0)}]
        rect poly $x1 [expr {$yc + $sign * ($w / 2.0 + 0.11)}] $x2 [expr {$yc + $sign * ($w / 2.0 + 0.44)}]
    }
}

# pad bar, returning its x extent
proc pad_bar {xc yc w nf l first last sign reach} {
    set x1 [expr {[finger_x $xc $nf $l $first] - 0.145}]
    set x2 [expr {[finger_x $xc $nf $l $last] + 0.145}]
    rect metal1 $x1 [expr {$yc + $sign * ($w / 2.0 + 0.16)}] $x2 [expr {$yc + $sign * ($w / 2.0 + $reach)}]
    return [list $x1 $x2]
}

# dummy under a metal1 plate
proc dummy {name x yc w l y_tie} {
    global dummy_nf
    device $name sky130_fd_pr__nfet_01v8 $x $yc 0 w $w l $l nf $dummy_nf guard 0
    set half [expr {[half_width $dummy_nf $l] - 0.03}]
    set y1 [expr {min($yc - $w / 2.0 - 0.45, $y_tie)}]
    set y2 [expr {max($yc + $w / 2.0 + 0.45, $y_tie)}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ABBA order of two-finger units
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

set pair_nf    [expr {2 * $quad_nf}]
set pair_half  [half_width $pair_nf $quad_l]
set x_pair     [expr {$quad_gap / 2.0 + $pair_half}]
set qdum_half  [half_width $dummy_nf $quad_l]
set x_bb       [expr {$x_pair + $pair_half + $island_gap + $qdum_half}]
set quad_end   [expr {$x_bb + $qdum_half}]

set gm_units   [expr {2 * $gm_nf / $gm_unit}]
set unit_half  [half_width $gm_unit $gm_l]
set gdum_half  [half_width $dummy_nf $gm_l]
set gm_half    [expr {2 * $gdum_half + $gm_units * $unit_half + ($gm_units + 1) * $island_gap / 2.0}]
set bleed_all  [expr {2 * $bleed_nf}]
set bleed_half [half_width $bleed_all $bleed_l]

set x_tail     [expr {$x_pair + $pair_half / 2.0}]
set x_source   [expr {min(max($x_tail - 1.75, 0.9), [res_x $deg_w 2 1] + $deg_w / 2.0 - 0.7)}]
set x_feed     [expr {[res_ring_x $deg_w 2] + 1.5}]
set cc_half    [mim_half $coupling_c]
set x_cc       [expr {[res_ring_x $bias_w 2] + 0.6 + $cc_half}]
set wr_x       [expr {$bleed_half + 1.4}]
set cl_half    [mim_half $load_c]
set x_cl       [expr {max([res_ring_x $load_rw 4] + 1.2, $x_bb + 1.7) + $cl_half}]
set x_tab      [expr {max($x_cl, $wr_x + 1.6)}]
set nr_x       [expr {max($gm_half, $quad_end, $x_tab + 1.0) + 0.8}]
set edge       [expr {max($x_cc + $cc_half, $x_cl + $cl_half, $nr_x + 0.25) + 0.5}]

if {$gm_nf % $gm_unit || $gm_unit % 2 || $quad_nf % 2 || $bleed_nf % 2} {
    error "finger counts must be even and gm_nf a multiple of gm_unit"
}
if {abs($x_tail - $x_source) < 1.7} {error "tail and source columns collide"}

set cc_row     [expr {max($coupling_c / 2.0 + 0.2, [res_ring_y $bias_l])}]
set y_cc       [expr {$cc_row + 1.0}]
set y_strap1   [expr {$y_cc + $cc_row + 0.8}]
set y_strap2   [expr {$y_strap1 + 2.5}]
set y_rs       [expr {$y_strap2 + 0.8 + [res_ring_y $deg_l]}]
set y_nr1      [expr {$y_rs + [res_ring_y $deg_l] + 1.0}]
set y_gate_n   [expr {$y_nr1 + 0.9 + $gate_wire / 2.0}]
set y_gate_p   [expr {$y_gate_n + $gate_wire + 0.4}]
set y_gm       [expr {$y_nr1 + 0.8 + $reach + $gm_w / 2.0}]
set y_lo_n     [expr {$y_gm + $gm_w / 2.0 + 1.55 + $lo_wire / 2.0}]
set y_lo_p     [expr {$y_lo_n + $lo_wire + 0.4}]
set y_q        [expr {$y_gm + $gm_w / 2.0 + 1.45 + $reach + $quad_w / 2.0}]
set y_nr2      [expr {$y_q + $quad_w / 2.0 + 1.25}]
set y_wr1      [expr {$y_nr2 + 1.6}]
set y_b        [expr {$y_wr1 + 1.05 + $bleed_w / 2.0}]
set y_wr2      [expr {$y_b + $bleed_w / 2.0 + 1.2}]
set y_rail1    [expr {$y_wr2 - 0.25}]
set y_rail2    [expr {$y_rail1 + 2.5}]
set load_row   [expr {max([res_ring_y $load_rl], $load_c / 2.0 + 0.2)}]
set y_rl       [expr {$y_rail2 + 0.6 + $load_row}]
set y_top      [expr {$y_rl + $load_row + 1.0}]

cellname create mixer
load mixer

# ----------------------------------------------------------------------------
# Coupling MIMs and gate bias resistors
# ----------------------------------------------------------------------------
# top plates rf, bottom plates gate

device RG [res_name $bias_w] 0 $y_cc 0 w $bias_w l $bias_l nx 2 viagt 100
rect metal1 -0.5 [expr {$y_cc + [res_ring_y $bias_l] - 0.2}] 0.5 [expr {$y_strap1 + 0.1}]
foreach s {-1 1} side {p n} k {0 1} {
    device CC$side sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x_cc}] $y_cc [expr {$s > 0}] \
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
    set y_track [expr {$s < 0 ? $y_gate_p : $y_gate_n}]
    set half [expr {$gate_wire / 2.0}]
    mrect $s metal3 [expr {$x_feed - 0.5}] [expr {$y_cc + $coupling_c / 2.0 - 0.5}] \
        [expr {$x_feed + 0.5}] [expr {$y_track + $half}]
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

device RS [res_name $deg_w] 0 $y_rs 0 w $deg_w l $deg_l nx 2 viagb 100
foreach k {0 1} {
    set x [res_x $deg_w 2 $k]
    lassign [res_pad $x $y_rs $deg_w $deg_l -1] x1 y1 x2 y2
    set half [expr {min($deg_w / 2.0 - 0.05, 1.4)}]
    rect metal1 [expr {$x - $half}] [expr {$y_strap2 - 0.1}] [expr {$x + $half}] $y2
}

# ----------------------------------------------------------------------------
# NMOS ring: gm row and quad
# ----------------------------------------------------------------------------

ring p [expr {-$nr_x}] $y_nr1 $nr_x $y_nr2 0.5
foreach s {-1 1} {
    mrect $s metal1 [expr {$nr_x - 0.5}] [expr {$y_strap2 - 0.1}] [expr {$nr_x + 0.5}] $y_nr1
}

# gm row in ABBA order, MGP first
# The tails take the outer tracks, so that they never run side by side.
set source_tracks {1 2}
set tail_tracks   {0 3}
set x [expr {-$gm_half + $gdum_half}]
dummy DGL $x $y_gm $gm_w $gm_l $y_nr1
set x [expr {$x + $gdum_half + $island_gap + $unit_half}]
for {set i 0} {$i < $gm_units} {incr i} {
    set side [expr {[first_device $i] ? 0 : 1}]
    set last [expr {$gm_unit - 1}]
    device MG$i sky130_fd_pr__nfet_01v8 $x $y_gm 0 w $gm_w l $gm_l nf $gm_unit guard 0
    bus $x $gm_unit $gm_l [every 0 $gm_unit 2] [track $y_gm $gm_w 4 [lindex $source_tracks $side]] $x $x
    bus $x $gm_unit $gm_l [every 1 $gm_unit 2] [track $y_gm $gm_w 4 [lindex $tail_tracks $side]] $x $x
    poly_run $x $y_gm $gm_w $gm_unit $gm_l 0 $last
    pad_bar $x $y_gm $gm_w $gm_unit $gm_l 0 $last 1 0.45
    lassign [pad_bar $x $y_gm $gm_w $gm_unit $gm_l 0 $last -1 $reach] x1 x2
    set y_track [expr {$side == 0 ? $y_gate_p : $y_gate_n}]
    set half [expr {$gate_wire / 2.0 - 0.07}]
    via via1 [expr {$x1 + 0.06}] [expr {$y_track - $half}] [expr {$x2 - 0.06}] [expr {$y_track + $half}]
    set x [expr {$x + 2 * $unit_half + $island_gap}]
}
dummy DGR [expr {$x - $unit_half + $gdum_half}] $y_gm $gm_w $gm_l $y_nr1

set x1 [expr {-$gm_half + 2 * $gdum_half}]
foreach i {0 1 2 3} {
    lassign [track $y_gm $gm_w 4 $i] y1 y2
    rect metal2 $x1 [expr {$y1 - 0.06}] [expr {-$x1}] [expr {$y2 + 0.06}]
}
foreach y [list $y_gate_p $y_gate_n] {
    rect metal2 [expr {-$gm_half}] [expr {$y - $gate_wire / 2.0}] $gm_half [expr {$y + $gate_wire / 2.0}]
}

# sources to degeneration
foreach s {-1 1} side {0 1} {
    set span [track $y_gm $gm_w 4 [lindex $source_tracks $side]]
    drop $span [expr {$s * $x_source - 0.6}] [expr {$s * $x_source + 0.6}]
    lassign [res_pad [expr {$s * $x_source}] $y_rs $deg_w $deg_l 1] x1 y1 x2 y2
    stack $s {via1 via2} [expr {$x_source - 0.54}] [expr {$y1 + 0.15}] [expr {$x_source + 0.54}] [expr {$y2 - 0.15}]
    mrect $s metal3 [expr {$x_source - 0.6}] [expr {$y1 + 0.09}] [expr {$x_source + 0.6}] \
        [expr {[lindex $span 1] + 0.06}]
}

# quad pairs on their tails
# Outer units (MQ1, MQ4) drain to track 2 and take lo_p, inner units (MQ2,
# MQ3) drain to track 1 and take lo_n, so the right pair mirrors the left.
foreach s {-1 1} side {p n} {
    set xc [expr {$s * $x_pair}]
    device MQ$side sky130_fd_pr__nfet_01v8 $xc $y_q 0 w $quad_w l $quad_l nf $pair_nf guard 0
    dummy DQ$side [expr {$s * $x_bb}] $y_q $quad_w $quad_l $y_nr2
    bus $xc $pair_nf $quad_l [every 0 $pair_nf 2] [track $y_q $quad_w 3 0] \
        [expr {$xc - $pair_half - 0.2}] [expr {$xc + $pair_half + 0.2}]

    # runs of one device
    set runs {}
    for {set i 0} {$i < $quad_nf} {incr i} {
        set outer [first_device [expr {$s < 0 ? $i : $quad_nf - 1 - $i}]]
        bus $xc $pair_nf $quad_l [expr {2 * $i + 1}] [track $y_q $quad_w 3 [expr {$outer ? 2 : 1}]] $xc $xc
        if {[llength $runs] && [lindex $runs end 0] == $outer} {
            lset runs end 2 [expr {2 * $i + 1}]
        } else {
            lappend runs [list $outer [expr {2 * $i}] [expr {2 * $i + 1}]]
        }
    }
    foreach run $runs {
        lassign $run outer first last
        poly_run $xc $y_q $quad_w $pair_nf $quad_l $first $last
        pad_bar $xc $y_q $quad_w $pair_nf $quad_l $first $last 1 0.45
        lassign [pad_bar $xc $y_q $quad_w $pair_nf $quad_l $first $last -1 $reach] x1 x2
        set y_track [expr {$outer ? $y_lo_p : $y_lo_n}]
        set half [expr {$lo_wire / 2.0 - 0.07}]
        via via1 [expr {$x1 + 0.06}] [expr {$y_track - $half}] [expr {$x2 - 0.06}] [expr {$y_track + $half}]
    }
}

# bb crossover
# bb_p is outer on the left and inner on the right, and bb_n the reverse.
# They cross at the centre line, bb_n in metal2 and bb_p in metal3.
lassign [track $y_q $quad_w 3 1] inner1 inner2
lassign [track $y_q $quad_w 3 2] outer1 outer2
set pair_end [expr {$x_pair + $pair_half + 0.2}]
rect metal2 [expr {-$x_bb - 0.5}] [expr {$outer1 - 0.06}] -0.7 [expr {$outer2 + 0.06}]
rect metal2 [expr {-$pair_end}] [expr {$inner1 - 0.06}] 0.25 [expr {$inner2 + 0.06}]
rect metal2 0.7 [expr {$inner1 - 0.06}] $pair_end [expr {$inner2 + 0.06}]
rect metal2 -0.25 [expr {$outer1 - 0.06}] [expr {$x_bb + 0.5}] [expr {$outer2 + 0.06}]
rect metal2 -0.25 [expr {$inner1 - 0.06}] 0.25 [expr {$outer2 + 0.06}]
via via2 -1.2 $outer1 -0.8 $outer2
via via2 0.8 $inner1 1.2 $inner2
rect metal3 -1.26 [expr {$inner1 - 0.06}] 1.26 [expr {$outer2 + 0.06}]

# LO tracks of equal length
foreach y [list $y_lo_p $y_lo_n] name {lo_p lo_n} {
    rect metal2 [expr {-$edge}] [expr {$y - $lo_wire / 2.0}] $quad_end [expr {$y + $lo_wire / 2.0}]
    pin $name metal2 [expr {-$edge + 0.3}] $y
}

# ----------------------------------------------------------------------------
# Bleed PMOS in its n-well ring
# ----------------------------------------------------------------------------
# one diffusion, ABBA drains, MBP first
# tracks tail_p, vdd, tail_n

ring n [expr {-$wr_x}] $y_wr1 $wr_x $y_wr2 0.5
device MB sky130_fd_pr__pfet_01v8 0 $y_b 0 w $bleed_w l $bleed_l nf $bleed_all guard 0
set span [track $y_b $bleed_w 3 1]
bus 0 $bleed_all $bleed_l [every 0 $bleed_all 2] $span [expr {-$wr_x}] $wr_x
foreach s {-1 1} {
    mvia $s via1 [expr {$wr_x - 1.0}] [lindex $span 0] [expr {$wr_x + 0.13}] [lindex $span 1]
}
set drains {{} {}}
for {set i 0} {$i < $bleed_nf} {incr i} {
    lset drains [expr {[first_device $i] ? 0 : 1}] end+1 [expr {2 * $i + 1}]
}
set x1 [expr {[stripe_x 0 $bleed_all $bleed_l 0] - 0.2}]
foreach side {0 1} {
    bus 0 $bleed_all $bleed_l [lindex $drains $side] [track $y_b $bleed_w 3 [expr {2 * $side}]] $x1 [expr {-$x1}]
}

# gate bars and mix_vbleed
set x2 [expr {[finger_x 0 $bleed_all $bleed_l [expr {$bleed_all - 1}]] + 0.155}]
foreach sign {-1 1} {
    rect metal1 [expr {-$x2}] [expr {$y_b + $sign * ($bleed_w / 2.0 + 0.205)}] \
        $x2 [expr {$y_b + $sign * ($bleed_w / 2.0 + 0.495)}]
}
set x_link [expr {[stripe_x 0 $bleed_all $bleed_l $bleed_all] + 0.4}]
set y_link [expr {$y_b + $bleed_w / 2.0 + 0.505}]
rect metal1 $x2 [expr {$y_b + $bleed_w / 2.0 + 0.205}] [expr {$x_link + 0.6}] [expr {$y_link + 0.3}]
via via1 [expr {$x_link + 0.17}] [expr {$y_link - 0.13}] [expr {$x_link + 0.43}] [expr {$y_link + 0.13}]
rect metal2 [expr {$x_link + 0.11}] [expr {$y_link - 0.2}] $edge [expr {$y_link + 0.2}]
pin mix_vbleed metal2 [expr {$edge - 0.3}] $y_link

# tail columns
foreach s {-1 1} side {0 1} {
    set gm_span    [track $y_gm $gm_w 4 [lindex $tail_tracks $side]]
    set bleed_span [track $y_b $bleed_w 3 [expr {2 * $side}]]
    set x1 [expr {$s * $x_tail - 0.5}]
    set x2 [expr {$s * $x_tail + 0.5}]
    rect metal3 $x1 [expr {[lindex $gm_span 0] - 0.06}] $x2 [expr {[lindex $bleed_span 1] + 0.06}]
    drop $gm_span [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
    drop $bleed_span [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
    drop [track $y_q $quad_w 3 0] [expr {max($x1 - 0.3, -$pair_end)}] [expr {min($x2 + 0.3, $pair_end)}]
}

# ----------------------------------------------------------------------------
# Load: resistors between dummies, MIMs outside them
# ----------------------------------------------------------------------------

rect metal1 [expr {-$edge}] $y_rail1 $edge $y_rail2
pin vdd metal1 [expr {$edge - 0.5}] [expr {($y_rail1 + $y_rail2) / 2.0}]

# dummy strips shorted to vdd
# Every foot is kept under 3 um wide, so that the normal metal1 spacing holds.
device RL [res_name $load_rw] 0 $y_rl 0 w $load_rw l $load_rl nx 4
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
    device CL$side sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x_cl}] $y_rl [expr {$s < 0}] \
        w $load_c l $load_c

    # bb column to top edge
    mrect $s metal3 [expr {$x_bb - 0.5}] [expr {$outer1 - 0.06}] [expr {$x_bb + 0.5}] $y_top
    mvia $s via2 [expr {$x_bb - 0.44}] $outer1 [expr {$x_bb + 0.44}] $outer2
    pin bb_$side metal3 [expr {$s * $x_bb}] [expr {$y_top - 0.3}]

    # to load resistor and MIM
    lassign [res_pad [res_x $load_rw 4 $k] $y_rl $load_rw $load_rl 1] x1 y1 x2 y2
    set xr [expr {abs($x1 + $x2) / 2.0}]
    stack $s {via1 via2} [expr {$xr - 1.0}] [expr {$y1 + 0.3}] [expr {$xr + 1.0}] [expr {$y2 - 0.3}]
    mrect $s metal3 [expr {$xr - 1.06}] [expr {$y1 + 0.24}] [expr {$x_bb + 0.5}] [expr {$y2 - 0.24}]
    mvia $s via3 [expr {$x_bb - 0.38}] [expr {$y_rl - 1.0}] [expr {$x_bb + 0.38}] [expr {$y_rl + 1.0}]
    mrect $s metal4 [expr {$x_bb - 0.5}] [expr {$y_rl - 1.5}] [expr {$x_cl - 2.0}] [expr {$y_rl + 1.5}]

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
