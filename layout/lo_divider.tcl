# ============================================================================
# lo_divider.tcl    drawn CML divide-by-two, written to build/layout
# ============================================================================
# The master latch lies at negative x and the slave is its mirror image, so
# each shape of a latch is drawn once with the side sign s (-1 master, +1
# slave) and outward coordinates u. The mirror takes m_p to s_n and m_n to
# s_p, so the outputs leave along the top as i_p i_n q_p q_n.

set out_dir build/layout

# device sizes (um), W per finger
set w_quad   2.5
set nf_quad  18
set w_clock  4.0
set nf_clock 10
set w_tail   1.5
set l_tail   0.3
set nf_tail  20
set w_follow 6.0
set nf_follow 2
set w_sink   2.0
set l_sink   0.6
set nf_sink  8                ;# both sinks of a latch in one row
set w_load   2.85
set l_load   7.1
set w_bias   0.35
set l_clock_bias 21.9
set l_out_bias   4.7
set c_clock  15
set c_out    22

# ----------------------------------------------------------------------------
# Drawing helpers (microns)
# ----------------------------------------------------------------------------

proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# mirrored rectangle: x given outward from the centre line
proc mrect {s layer u1 y1 u2 y2} {
    rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

array set via_metals {
    mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}
    via3 {metal3 metal4} via4 {metal4 metal5}
}

proc mvia {s type u1 y1 u2 y2 {grow 0.06}} {
    global via_metals
    foreach metal $via_metals($type) {
        mrect $s $metal [expr {min($u1, $u2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($u1, $u2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    mrect $s $type $u1 $y1 $u2 $y2
}

# contacts stacked at one point; hy 0.24 for a pad with no wire of its
# own, which would otherwise miss the least metal3 area
proc dot {s types u y {hy 0.16}} {
    foreach type $types {
        mvia $s $type [expr {$u - 0.16}] [expr {$y - $hy}] [expr {$u + 0.16}] [expr {$y + $hy}]
    }
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# kit device at outward position u
proc device {name gencell s u y flip args} {
    global made
    set key "$gencell $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    load lo_divider
    box 0 0 0 0
    if {$flip} {
        getcell $made($key) h child 0 0 parent [um [expr {$s * $u}]] [um $y]
    } else {
        getcell $made($key) child 0 0 parent [um [expr {$s * $u}]] [um $y]
    }
    identify $name
    select clear
}

# the slave's transistors are flipped, so that the generator's first finger
# is the outermost one in both latches
proc nfet {name gencell s u y w l nf} {
    device $name $gencell $s $u $y [expr {$s > 0}] w $w l $l nf $nf guard 0
}

# ----------------------------------------------------------------------------
# Finger wiring
# ----------------------------------------------------------------------------
# A row is one generator device whose fingers are shared out among the
# schematic's devices by the wiring. Stripes and fingers are counted outward
# from the inner end. With L under the contact pitch the generator puts the
# gate pads alternately below and above, its first finger's below. The
# sinks' 0.6 um fingers carry a pad at both ends.

proc pitch {l} {return [expr {max(0.48, $l + 0.29)}]}

proc stripe_u {u l nf i} {return [expr {$u + ($i - $nf / 2.0) * [pitch $l]}]}
proc finger_u {u l nf j} {return [expr {$u + ($j - ($nf - 1) / 2.0) * [pitch $l]}]}
proc pad_side {nf j} {return [expr {($nf - 1 - $j) % 2 == 0 ? -1 : 1}]}

# metal2 band over y1..y2, via1 on the listed stripes
proc band {s u l nf stripes y1 y2 {u_from ""} {u_to ""}} {
    set lo 1e9
    set hi -1e9
    foreach i $stripes {
        set x [stripe_u $u $l $nf $i]
        mrect $s metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
        mrect $s via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
        set lo [expr {min($lo, $x - 0.2)}]
        set hi [expr {max($hi, $x + 0.2)}]
    }
    if {$u_from ne ""} {set lo [expr {min($lo, $u_from)}]}
    if {$u_to ne ""} {set hi [expr {max($hi, $u_to)}]}
    mrect $s metal2 $lo $y1 $hi $y2
}

# near gate bus: pads widened outward for via1, metal2 over them
proc gate_near {s u y w l nf fingers side {u_from ""} {u_to ""}} {
    set y1 [expr {$y + $side * ($w / 2.0 + 0.16)}]
    set y2 [expr {$y + $side * ($w / 2.0 + 0.52)}]
    set lo 1e9
    set hi -1e9
    foreach j $fingers {
        set x [finger_u $u $l $nf $j]
        mrect $s metal1 [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
        mrect $s via1 [expr {$x - 0.13}] [expr {$y1 + $side * 0.05}] [expr {$x + 0.13}] \
            [expr {$y2 - $side * 0.05}]
        set lo [expr {min($lo, $x - 0.2)}]
        set hi [expr {max($hi, $x + 0.2)}]
    }
    if {$u_from ne ""} {set lo [expr {min($lo, $u_from)}]}
    if {$u_to ne ""} {set hi [expr {max($hi, $u_to)}]}
    mrect $s metal2 $lo $y1 $hi $y2
}

# far gate bus: metal1 stubs out to a bar beyond the pads
proc gate_far {s u y w l nf fingers side u_from} {
    set y0 [expr {$y + $side * ($w / 2.0 + 0.16)}]
    set y1 [expr {$y + $side * ($w / 2.0 + 0.70)}]
    set y2 [expr {$y + $side * ($w / 2.0 + 1.00)}]
    set hi -1e9
    foreach j $fingers {
        set x [finger_u $u $l $nf $j]
        mrect $s metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y2
        set hi [expr {max($hi, $x + 0.145)}]
    }
    mrect $s metal1 $u_from $y1 $hi $y2
}

# poly along the pad row, joining fingers j1..j2 of one device
proc poly_bar {s u y w l nf j1 j2 side} {
    mrect $s poly [expr {[finger_u $u $l $nf $j1] - $l / 2.0}] [expr {$y + $side * ($w / 2.0 + 0.11)}] \
        [expr {[finger_u $u $l $nf $j2] + $l / 2.0}] [expr {$y + $side * ($w / 2.0 + 0.44)}]
}

# unused gate pads, grown to the least metal1 area
proc pad_grow {s u y w l nf fingers side} {
    foreach j $fingers {
        set x [finger_u $u $l $nf $j]
        mrect $s metal1 [expr {$x - 0.145}] [expr {$y + $side * ($w / 2.0 + 0.16)}] \
            [expr {$x + 0.145}] [expr {$y + $side * ($w / 2.0 + 0.52)}]
    }
}

# end dummy with gate and both stripes on one net, which LVS drops
proc dummy_tie {s u y w l nf j} {
    set x [finger_u $u $l $nf $j]
    set side [pad_side $nf $j]
    set reach [expr {[pitch $l] / 2.0 + 0.115}]
    mrect $s metal1 [expr {$x - $reach}] [expr {$y - $w / 2.0}] [expr {$x + $reach}] [expr {$y + $w / 2.0}]
    mrect $s metal1 [expr {$x - $reach}] $y [expr {$x + $reach}] [expr {$y + $side * ($w / 2.0 + 0.39)}]
}

# metal1 bars over every gate pad on both sides
proc gate_bars {s y w u1 u2} {
    foreach side {-1 1} {
        mrect $s metal1 $u1 [expr {$y + $side * ($w / 2.0 + 0.16)}] $u2 [expr {$y + $side * ($w / 2.0 + 0.45)}]
    }
}

# substrate ring
proc ring {x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect psc [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect mcon [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect metal1 $a $b $c $d
    }
}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

cellname create lo_divider
load lo_divider

set u_core   7.4
set y_quad   0.0
set y_clock -6.4
set y_tail  -10.6
set y_load   8.7
set u_load_a 5.5
set u_load_b 9.1              ;# resistor at least 0.525 um from the sink row
set y_sink   6.35
set u_sink   14.85
set u_vtail  18.4
set y_vdd    14.9
set y_chan   16.8

# output MIMs: plates (1.86 um wider than the cap) with a shield between
# the phases and a bias resistor slot on each outer side
set plate      [expr {$c_out + 1.86}]
set gap_centre 3.0
set slot       2.9
set u_cap_in   [expr {$gap_centre / 2 + $plate / 2}]
set u_cap_out  [expr {$u_cap_in + $plate + $slot}]
set x_edge     [expr {$u_cap_out + $plate / 2 + $slot / 2 + 1.2}]

# The inner feeds (f_in, f_qp) run inward and the outer ones outward, and
# the outer followers are placed so that all four are equally long.
set u_follow_a 13.4
set u_land_in  [expr {$gap_centre / 2 + 0.15}]
set u_land_out [expr {$u_cap_out - $plate / 2 + 0.15}]
set feed       [expr {$u_follow_a - $u_land_in}]
set u_follow_b [expr {$u_land_out - $feed}]

# centre gap
set u_far    1.0
set u_tap_a  2.75
set u_tap_b  2.0
set level_sn -1.57
set level_sp -0.37
set level_mn  0.37
set level_mp  1.57
set u_ck_gap 1.0
set u_ck_tap 4.5

# ring and edges
set ring_u    19.6
set ring_bot -12.8
set ring_top  16.3
set y_bottom -16.8
set y_top     42.0

# ----------------------------------------------------------------------------
# Latches
# ----------------------------------------------------------------------------
# Quad row: dummy, T_a H_a H_b T_b four times, dummy, on stripes tr a ho b.
# Output a is m_n or s_p, b is m_p or s_n. T_a and H_b have their pads below,
# H_a and T_b above; the holding gates take their own latch's nodes on the
# near buses, the tracking gates the other latch's on the far bars.
# Clock row: dummy, C_a C_a C_b C_b C_b C_b C_a C_a, dummy (common centroid).

set quad_tr  {0 1 5 9 13 17 18}
set quad_a   {2 6 10 14}
set quad_ho  {3 7 11 15}
set quad_b   {4 8 12 16}

foreach s {-1 1} side {m s} {
    nfet XQ$side sky130_fd_pr__nfet_01v8_lvt $s $u_core $y_quad $w_quad 0.15 $nf_quad
    nfet XC$side sky130_fd_pr__nfet_01v8_lvt $s $u_core $y_clock $w_clock 0.15 $nf_clock
    nfet XT$side sky130_fd_pr__nfet_01v8 $s $u_core $y_tail $w_tail $l_tail $nf_tail

    # quad row
    set u_out [expr {[stripe_u $u_core 0.15 $nf_quad $nf_quad] + 0.53}]
    band $s $u_core 0.15 $nf_quad $quad_a -1.19 -0.81 [expr {$u_tap_a - 0.22}] [expr {$u_out + 0.15}]
    band $s $u_core 0.15 $nf_quad $quad_tr -0.55 -0.17
    band $s $u_core 0.15 $nf_quad $quad_ho 0.17 0.55
    band $s $u_core 0.15 $nf_quad $quad_b 0.81 1.19 [expr {$u_tap_b - 0.22}] [expr {$u_out + 0.15}]
    dummy_tie $s $u_core $y_quad $w_quad 0.15 $nf_quad 0
    dummy_tie $s $u_core $y_quad $w_quad 0.15 $nf_quad 17

    # holding gates, out to the followers
    set pad_fa [expr {$u_follow_a + 0.24}]
    set pad_fb [expr {$u_follow_b - 0.24}]
    gate_near $s $u_core $y_quad $w_quad 0.15 $nf_quad {3 7 11 15} -1 "" [expr {$pad_fa + 0.15}]
    gate_near $s $u_core $y_quad $w_quad 0.15 $nf_quad {2 6 10 14} 1 "" [expr {$pad_fb + 0.15}]
    mrect $s metal2 [expr {$u_out - 0.15}] -1.77 [expr {$u_out + 0.15}] -0.81
    mrect $s metal2 [expr {$u_out - 0.15}] 0.81 [expr {$u_out + 0.15}] 1.77

    # tracking gates, in to the centre gap
    gate_far $s $u_core $y_quad $w_quad 0.15 $nf_quad {1 5 9 13} -1 [expr {$u_far - 0.22}]
    gate_far $s $u_core $y_quad $w_quad 0.15 $nf_quad {4 8 12 16} 1 [expr {$u_far - 0.22}]
    dot $s {via1 via2} $u_far -2.1
    dot $s {via1 via2} $u_far 2.1

    # clock row
    foreach stripes {{0 1 3 5 7 9 10} {2 8} {4 6}} y1 {-1.85 -0.55 0.75} y2 {-0.95 0.35 1.65} {
        band $s $u_core 0.15 $nf_clock $stripes [expr {$y_clock + $y1}] [expr {$y_clock + $y2}]
    }
    dummy_tie $s $u_core $y_clock $w_clock 0.15 $nf_clock 0
    dummy_tie $s $u_core $y_clock $w_clock 0.15 $nf_clock 9
    poly_bar $s $u_core $y_clock $w_clock 0.15 $nf_clock 1 2 -1
    poly_bar $s $u_core $y_clock $w_clock 0.15 $nf_clock 7 8 -1
    poly_bar $s $u_core $y_clock $w_clock 0.15 $nf_clock 3 6 1
    gate_near $s $u_core $y_clock $w_clock 0.15 $nf_clock {1 7} -1 [expr {$u_ck_tap - 0.22}]
    gate_near $s $u_core $y_clock $w_clock 0.15 $nf_clock {4 6} 1 [expr {$u_ck_tap - 0.22}]
    pad_grow $s $u_core $y_clock $w_clock 0.15 $nf_clock {3 5} -1
    pad_grow $s $u_core $y_clock $w_clock 0.15 $nf_clock {2 8} 1
    mrect $s metal3 [expr {$u_ck_tap - 0.3}] [expr {$y_clock - 2.56}] [expr {$u_ck_tap + 0.3}] \
        [expr {$y_clock - 2.12}]
    dot $s {via2 via3} $u_ck_tap [expr {$y_clock - 2.34}]
    dot $s via2 $u_ck_tap [expr {$y_clock + 2.34}]

    # tail row
    set odd {}
    set even {}
    for {set i 0} {$i <= $nf_tail} {incr i} {
        if {$i % 2} {lappend odd $i} else {lappend even $i}
    }
    band $s $u_core $l_tail $nf_tail $odd [expr {$y_tail + 0.3}] [expr {$y_tail + 0.68}]
    band $s $u_core $l_tail $nf_tail $even [expr {$y_tail - 0.68}] [expr {$y_tail - 0.3}] \
        "" [expr {$ring_u - 0.35}]
    dot $s via1 [expr {$ring_u - 0.35}] [expr {$y_tail - 0.49}]
    set pad_last [expr {[finger_u $u_core $l_tail $nf_tail [expr {$nf_tail - 1}]] + 0.165}]
    mrect $s metal1 0 [expr {$y_tail + 0.91}] [expr {$u_vtail + 0.15}] [expr {$y_tail + 1.2}]
    mrect $s metal1 0 [expr {$y_tail - 1.2}] $pad_last [expr {$y_tail - 0.91}]

    # links between the rows
    foreach u [list [expr {$u_core - 0.7}] [expr {$u_core + 0.7}]] y1 [list -0.36 0.36] \
            y2 [list [expr {$y_clock - 0.1}] [expr {$y_clock + 1.2}]] {
        dot $s via2 $u $y1
        dot $s via2 $u $y2
        mrect $s metal3 [expr {$u - 0.15}] $y1 [expr {$u + 0.15}] $y2
    }
    foreach u [list [expr {$u_core - 1.6}] [expr {$u_core + 1.6}]] {
        dot $s via2 $u [expr {$y_clock - 1.4}]
        dot $s via2 $u [expr {$y_tail + 0.49}]
        mrect $s metal3 [expr {$u - 0.15}] [expr {$y_tail + 0.49}] [expr {$u + 0.15}] [expr {$y_clock - 1.4}]
    }

    # loads
    foreach u [list $u_load_a $u_load_b] y_band {-1.0 1.0} name {A B} {
        device XR$side$name sky130_fd_pr__res_high_po_2p85 $s $u $y_load 0 \
            w $w_load l $l_load guard 0
        set y_head [expr {$y_load - 4.55}]
        dot $s via2 $u $y_band
        dot $s {via1 via2} $u $y_head
        mrect $s metal3 [expr {$u - 0.15}] $y_band [expr {$u + 0.15}] $y_head
        mrect $s metal1 [expr {$u - 1.405}] [expr {$y_load + 3.525}] [expr {$u + 1.405}] [expr {$y_vdd + 0.3}]
        mvia $s via1 [expr {$u - 1.2}] [expr {$y_vdd - 0.2}] [expr {$u + 1.2}] [expr {$y_vdd + 0.2}] 0.05
    }

    # followers
    nfet XF${side}A sky130_fd_pr__nfet_01v8_lvt $s $u_follow_a $y_quad $w_follow 0.15 $nf_follow
    nfet XF${side}B sky130_fd_pr__nfet_01v8_lvt $s $u_follow_b $y_quad $w_follow 0.15 $nf_follow
    poly_bar $s $u_follow_a $y_quad $w_follow 0.15 $nf_follow 0 1 -1
    poly_bar $s $u_follow_b $y_quad $w_follow 0.15 $nf_follow 0 1 1
    gate_near $s $u_follow_a $y_quad $w_follow 0.15 $nf_follow {1} -1
    gate_near $s $u_follow_b $y_quad $w_follow 0.15 $nf_follow {0} 1
    pad_grow $s $u_follow_a $y_quad $w_follow 0.15 $nf_follow {0} 1
    pad_grow $s $u_follow_b $y_quad $w_follow 0.15 $nf_follow {1} -1
    mrect $s metal2 [expr {$pad_fa - 0.15}] -3.52 [expr {$pad_fa + 0.15}] -1.41
    mrect $s metal2 [expr {$pad_fb - 0.15}] 1.41 [expr {$pad_fb + 0.15}] 3.52
    set vdd_a [expr {$u_follow_a - 0.9}]
    set vdd_b [expr {$u_follow_b + 0.9}]
    band $s $u_follow_a 0.15 $nf_follow {0 2} 2.2 2.58 [expr {$vdd_a - 0.22}]
    band $s $u_follow_b 0.15 $nf_follow {0 2} -2.58 -2.2 "" [expr {$vdd_b + 0.22}]
    foreach u [list $vdd_a $vdd_b] y {2.39 -2.39} {
        dot $s via2 $u $y
        dot $s via2 $u $y_vdd
        mrect $s metal3 [expr {$u - 0.15}] $y [expr {$u + 0.15}] $y_vdd
    }

    # f up through the followers' columns to the channel
    foreach u [list $u_follow_a $u_follow_b] {
        band $s $u 0.15 $nf_follow {1} -0.5 0.5
        dot $s {via2 via3} $u $y_quad 0.44
        mvia $s via3 [expr {$u - 0.4}] [expr {$y_chan - 0.16}] [expr {$u + 0.4}] [expr {$y_chan + 0.16}]
        mrect $s metal4 [expr {$u - 0.2}] $y_quad [expr {$u + 0.2}] $y_chan
    }

    # Both sinks share one row with drains B A A B on stripes 1 3 5 7, so
    # their centroids coincide. The drain bands are equally long, either side
    # of the vss band. This order, rather than A B B A, holds the inner and
    # outer f loads to 0.1 fF.
    nfet XB$side sky130_fd_pr__nfet_01v8 $s $u_sink $y_sink $w_sink $l_sink $nf_sink
    set band_in  [expr {[stripe_u $u_sink $l_sink $nf_sink 1] - 0.2}]
    set band_out [expr {[stripe_u $u_sink $l_sink $nf_sink 7] + 0.2}]
    band $s $u_sink $l_sink $nf_sink {3 5} [expr {$y_sink - $w_sink / 2.0 + 0.07}] [expr {$y_sink - $w_sink / 2.0 + 0.45}] \
        $band_in $band_out
    band $s $u_sink $l_sink $nf_sink {1 7} [expr {$y_sink + $w_sink / 2.0 - 0.45}] [expr {$y_sink + $w_sink / 2.0 - 0.07}]
    band $s $u_sink $l_sink $nf_sink {0 2 4 6 8} [expr {$y_sink - 0.19}] [expr {$y_sink + 0.19}] \
        "" [expr {$ring_u - 0.35}]
    dot $s via1 [expr {$ring_u - 0.35}] $y_sink
    dot $s {via2 via3} $u_follow_a [expr {$y_sink - $w_sink / 2.0 + 0.26}] 0.24
    dot $s {via2 via3} $u_follow_b [expr {$y_sink + $w_sink / 2.0 - 0.26}] 0.24

    # Stop div_vtail at the lower gate bar. The row reaches past u_vtail, and
    # its end stripe (vss) carries metal1 the full finger height.
    gate_bars $s $y_sink $w_sink [expr {[finger_u $u_sink $l_sink $nf_sink 0] - 0.165}] \
        [expr {$u_vtail + 0.15}]
    mrect $s metal1 [expr {$u_vtail - 0.15}] [expr {$y_tail + 0.91}] [expr {$u_vtail + 0.15}] \
        [expr {$y_sink - $w_sink / 2.0 - 0.16}]
}

# ----------------------------------------------------------------------------
# Centre gap: latch crossing and clock crossing
# ----------------------------------------------------------------------------
# Each drain tap goes in metal3 to its own metal4 level, crosses the gap and
# drops to the other latch's tracking bar. The loop's inversion makes s_p
# and s_n cross each other here while m_p and m_n need not. So m_p's column
# runs on down beside m_n's, under m_n's level, as s_n's does beside s_p's:
# the I/Q phase moves about 1 degree per fF of difference between the two
# latches' own p-to-n coupling, which this holds to 0.05 fF.

proc cross {s u y_tap level y_far} {
    global u_far
    set half [expr {abs($level - $y_tap) < 0.9 ? 0.22 : 0.15}]
    dot $s via2 $u $y_tap
    mrect $s metal3 [expr {$u - $half}] $y_tap [expr {$u + $half}] $level
    dot $s via3 $u $level
    mrect $s metal4 [expr {$u + 0.22}] [expr {$level - 0.2}] [expr {-$u_far - 0.22}] [expr {$level + 0.2}]
    dot [expr {-$s}] via3 $u_far $level
    set half [expr {abs($level - $y_far) < 0.9 ? 0.22 : 0.15}]
    mrect [expr {-$s}] metal3 [expr {$u_far - $half}] $level [expr {$u_far + $half}] $y_far
}

foreach {net s u y_tap level y_far} [list \
        m_n -1 $u_tap_a -1.0 $level_mn -2.1   m_p -1 $u_tap_b 1.0 $level_mp 2.1 \
        s_p  1 $u_tap_a -1.0 $level_sp  2.1   s_n  1 $u_tap_b 1.0 $level_sn -2.1] {
    cross $s $u $y_tap $level $y_far
}
mrect -1 metal3 [expr {$u_tap_b - 0.15}] -0.3 [expr {$u_tap_b + 0.15}] 1.0

# clock crossing: ck_p to the master's C1 below and the slave's C2 above,
# ck_n the mirror image. Both cross at the clock row's height, away from
# the latch outputs, and rise to the upper buses at the row's inner ends.
set y_ck_low  [expr {$y_clock - 2.34}]
set y_ck_high [expr {$y_clock + 2.34}]
foreach s {-1 1} level {0.4 -0.4} {
    set y_level [expr {$y_clock + $level}]
    dot $s via3 $u_ck_gap $y_ck_low
    mrect $s metal3 [expr {$u_ck_gap - 0.15}] $y_ck_low [expr {$u_ck_gap + 0.15}] $y_level
    dot $s via3 $u_ck_gap $y_level
    mrect $s metal4 [expr {$u_ck_gap + 0.22}] [expr {$y_level - 0.2}] [expr {-$u_ck_tap - 0.22}] \
        [expr {$y_level + 0.2}]
    dot [expr {-$s}] via3 $u_ck_tap $y_level
    mrect [expr {-$s}] metal3 [expr {$u_ck_tap - 0.15}] $y_level [expr {$u_ck_tap + 0.15}] $y_ck_high
}

# tail gates to div_vtail
rect metal1 -0.8 [expr {$y_tail - 1.2}] 0.8 [expr {$y_tail + 1.2}]
dot 1 {via1 via2} 0 $y_tail
rect metal3 -0.15 $y_bottom 0.15 $y_tail

# ring and vdd strap
ring [expr {-$ring_u}] $ring_bot $ring_u $ring_top 0.7
rect metal2 [expr {-$ring_u}] [expr {$y_vdd - 0.5}] $ring_u [expr {$y_vdd + 0.5}]
foreach s {-1 1} {
    mrect $s metal2 $ring_u [expr {$y_vdd - 1.0}] $x_edge [expr {$y_vdd + 1.2}]
}

# ----------------------------------------------------------------------------
# Clock input: coupling MIMs and bias resistors
# ----------------------------------------------------------------------------

set u_ck_cap  30.6
set u_ck_bias 20.5
foreach s {-1 1} name {P N} {
    device XCK$name sky130_fd_pr__cap_mim_m3_1 $s $u_ck_cap $y_ck_low [expr {$s < 0}] \
        w $c_clock l $c_clock
    mrect $s metal4 [expr {$u_ck_gap - 0.22}] [expr {$y_ck_low - 0.2}] [expr {$u_ck_cap - 7.8}] \
        [expr {$y_ck_low + 0.2}]
    mrect $s metal3 [expr {$u_ck_cap - 1.9}] $y_bottom [expr {$u_ck_cap + 0.4}] \
        [expr {$y_ck_low - 7.5}]

    device XRK$name sky130_fd_pr__res_high_po_0p35 $s $u_ck_bias 0 0 \
        w $w_bias l $l_clock_bias guard 0
    dot $s {via1 via2 via3} $u_ck_bias 12.0 0.24
    mrect $s metal4 [expr {$u_ck_bias - 0.2}] $y_ck_low [expr {$u_ck_bias + 0.2}] 12.16
    mrect $s metal1 [expr {$u_ck_bias - 0.15}] -14.66 [expr {$u_ck_bias + 0.15}] -10.9
    dot $s via1 $u_ck_bias -14.4
}

# div_vclk and vss out to the bottom edge
rect metal2 [expr {-$u_ck_bias - 0.22}] -14.62 [expr {$u_ck_bias + 0.22}] -14.18
rect metal2 -8.3 $y_bottom -7.7 -14.18
rect metal1 7.5 $y_bottom 8.5 [expr {$ring_bot + 0.7}]

# ----------------------------------------------------------------------------
# Outputs: coupling MIMs and bias resistors
# ----------------------------------------------------------------------------

set y_out_cap 29.4
set y_out_bias 35.97
foreach s {-1 1} inner {N P} outer {P N} {
    foreach name [list $inner $outer] u_cap [list $u_cap_in $u_cap_out] \
            u_follow [list $u_follow_a $u_follow_b] u_land [list $u_land_in $u_land_out] {
        set label [expr {$s < 0 ? "I$name" : "Q$name"}]
        device XC$label sky130_fd_pr__cap_mim_m3_1 $s $u_cap $y_out_cap [expr {$s > 0}] \
            w $c_out l $c_out
        mrect $s metal3 $u_follow [expr {$y_chan - 0.2}] $u_land [expr {$y_chan + 0.2}]
        mrect $s metal3 [expr {$u_land - 0.15}] [expr {$y_chan - 0.2}] [expr {$u_land + 0.15}] \
            [expr {$y_out_cap - 10.9}]

        # bias resistor, lo_vcm at its top
        set u_bias [expr {$u_cap + $plate / 2 + $slot / 2}]
        device XR$label sky130_fd_pr__res_high_po_0p35 $s $u_bias $y_out_bias 0 \
            w $w_bias l $l_out_bias guard 0
        dot $s {via1 via2 via3} $u_bias [expr {$y_out_bias - 3.37}] 0.24
        mrect $s metal4 [expr {$u_cap + 11.1}] [expr {$y_out_bias - 3.57}] [expr {$u_bias + 0.22}] \
            [expr {$y_out_bias - 3.17}]
        mrect $s metal1 [expr {$u_bias - 0.15}] [expr {$y_out_bias + 2.3}] [expr {$u_bias + 0.15}] 41.5
        dot $s via1 $u_bias 41.25

        # output ledge up to the top edge
        set u_mid [expr {$u_cap + 0.73}]
        mrect $s metal4 [expr {$u_mid - 1.0}] 40.0 [expr {$u_mid + 1.0}] $y_top
        pin [string tolower [string index $label 0]]_[string tolower $name] metal4 \
            [expr {$s * $u_mid}] [expr {$y_top - 0.2}]
    }
}
rect metal2 [expr {-$x_edge + 0.3}] 41.0 [expr {$x_edge - 0.3}] 41.5

# Shield between the inner plates, metal3 and metal4, on vss: without it
# f_in and f_qp couple by 1.1 fF, about 0.25 degree of I/Q phase.
dot 1 {via1 via2} 0 [expr {$ring_top - 0.35}]
rect metal3 -0.3 [expr {$ring_top - 0.35}] 0.3 [expr {$y_out_cap + $plate / 2 - 0.6}]
mvia 1 via3 -0.16 [expr {$y_out_cap - $plate / 2}] 0.16 [expr {$y_out_cap + $plate / 2 - 0.8}]
rect metal2 -0.3 41.0 0.3 $y_top

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

pin clk_p metal3 [expr {-$u_ck_cap + 0.75}] [expr {$y_bottom + 0.2}]
pin clk_n metal3 [expr {$u_ck_cap - 0.75}] [expr {$y_bottom + 0.2}]
pin div_vtail metal3 0 [expr {$y_bottom + 0.2}]
pin div_vclk metal2 -8.0 [expr {$y_bottom + 0.2}]
pin lo_vcm metal2 0 [expr {$y_top - 0.2}]
pin vdd metal2 [expr {-$x_edge + 0.2}] $y_vdd
pin vss metal1 8.0 [expr {$y_bottom + 0.2}]

select clear
set order 1
foreach name {clk_p clk_n i_p i_n q_p q_n div_vtail div_vclk lo_vcm vdd vss} {
    findlabel $name
    port make $order
    incr order
}
file mkdir $out_dir
gds write $out_dir/lo_divider.gds
puts "wrote $out_dir/lo_divider.gds"
quit -noprompt
