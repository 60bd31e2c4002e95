# ============================================================================
# lna_core.tcl    drawn LNA core, written to build/layout
# ============================================================================
# Run from the project root through make layout. The p half lies at negative
# x and the n half is its mirror, so every shape of a half is drawn once with
# the side sign s (-1 for p, +1 for n) and outward coordinates.

set cfix_side 19.7
set out_dir   build/layout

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
proc mrect {s layer x1 y1 x2 y2} {
    rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
}

array set via_metals {
    mcon {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3}
    via3 {metal3 metal4} via4 {metal4 metal5}
}

# contact with both metals grown around it
proc via {type x1 y1 x2 y2 {grow 0.06}} {
    global via_metals
    foreach metal $via_metals($type) {
        rect $metal [expr {min($x1, $x2) - $grow}] [expr {min($y1, $y2) - $grow}] \
            [expr {max($x1, $x2) + $grow}] [expr {max($y1, $y2) + $grow}]
    }
    rect $type $x1 $y1 $x2 $y2
}

proc mvia {s type x1 y1 x2 y2 {grow 0.06}} {
    via $type [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2 $grow
}

# stack of contacts from the first to the last named via over one box
proc stack {s types x1 y1 x2 y2} {
    foreach type $types {
        mvia $s $type $x1 $y1 $x2 $y2
    }
}

# Magic can't stack via4 on the MIM top plate contact, so each top plate
# gets a metal4 ledge beyond the top edge of its MIM, with via4 there.
proc top_ledge {s x1 x2 y_edge} {
    mrect $s metal4 $x1 [expr {$y_edge - 0.195}] $x2 [expr {$y_edge + 1.57}]
    mvia  $s via4 [expr {$x1 + 0.12}] [expr {$y_edge + 0.25}] [expr {$x2 - 0.12}] [expr {$y_edge + 1.45}] 0.12
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# kit device at (x, y), mirrored left to right with flip
proc device {name gencell x y flip args} {
    global made
    set key "$gencell $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    set cell $made($key)
    load lna_core
    box 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# ----------------------------------------------------------------------------
# Multi-finger nfet wiring
# ----------------------------------------------------------------------------
# The generator draws one metal1 stripe per diffusion (stripe 0 at the left
# end is a source) and gate pads that alternate between the bottom and the
# top edge. Each half of the finger width carries one metal2 bus, with via1
# on the stripes of its parity only; the stripes are widened there to hold
# the via.

proc stripe_x {nf k} {return [expr {($k - $nf / 2.0) * 0.48}]}

# bus over the lower (half -1) or upper (half +1) half of the fingers
proc finger_bus {xc yc w nf parity half} {
    set low  [expr {$half < 0 ? $yc - $w / 2.0 + 0.25 : $yc + 0.35}]
    set high [expr {$half < 0 ? $yc - 0.35 : $yc + $w / 2.0 - 0.25}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + [stripe_x $nf $k]}]
        rect metal1 [expr {$x - 0.18}] [expr {$low - 0.06}] [expr {$x + 0.18}] [expr {$high + 0.06}]
        rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
    set left  [expr {$xc + [stripe_x $nf 0] - 0.2}]
    set right [expr {$xc + [stripe_x $nf $nf] + 0.2}]
    rect metal2 $left [expr {$low - 0.06}] $right [expr {$high + 0.06}]
    return [list $left [expr {$low - 0.06}] $right [expr {$high + 0.06}]]
}

# metal1 bars over the gate pads at the bottom and top edges, from x1 to x2
proc gate_bars {yc w x1 x2} {
    foreach sign {-1 1} {
        set y1 [expr {$yc + $sign * ($w / 2.0 + 0.16)}]
        set y2 [expr {$yc + $sign * ($w / 2.0 + 0.45)}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# poly bars along both rows of gate pads, so that a finger whose own pad
# is at the other end is fed from its neighbours' pads at this end too
# (the generator alternates the pads when L is under its contact pitch)
proc poly_bars {xc yc w nf} {
    set reach [expr {($nf - 1) * 0.24 + 0.165}]
    foreach sign {-1 1} {
        rect poly [expr {$xc - $reach}] [expr {$yc + $sign * ($w / 2.0 + 0.11)}] \
            [expr {$xc + $reach}] [expr {$yc + $sign * ($w / 2.0 + 0.44)}]
    }
}

proc bar_y {yc w sign} {return [expr {$yc + $sign * ($w / 2.0 + 0.305)}]}

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------

cellname create lna_core
load lna_core

# 3.5 um fingers, each fed from both ends (poly_bars): gate resistance
# falls as the square of the finger width, and 7 um fingers fed from one
# end put about 25 ohm in series with each gate
set w_main  3.5
set nf_main 60
set half_main [expr {$nf_main * 0.24}]
set x_main  [expr {3.3 + $half_main}]
set y_cas   0.0
set y_in    9.6

set x_cex   [expr {$x_main + $half_main + 5.8}]
set y_cex   [expr {$y_in + 1.8}]

set half_cfix [expr {$cfix_side / 2.0}]
set y_cfix_a  [expr {-4.8 - $half_cfix}]
set y_cfix_b  [expr {$y_cfix_a - $cfix_side - 2.4}]

set y_bank  [expr {$y_cfix_b - $half_cfix - 8.8}]
set unit    11.8
set x_inner 14.0
set x_outer 29.0
set row_pitch 14.0

set w_switch 5.0
set y_switch [list [expr {$y_bank - 42}] [expr {$y_bank - 28}] [expr {$y_bank - 7}]]
set nf_switch {6 12 24}
set x_code    {2.6 6.1 9.6}

set y_pfet [expr {$y_bank - 54}]
set y_nfet [expr {$y_pfet - 4.2}]
set y_res  [expr {$y_bank - 67.85}]
set x_res  {42.5 40.0 37.5}
set y_bitb [list [expr {$y_bank - 89}] [expr {$y_bank - 87.5}] [expr {$y_bank - 86}]]

# ----------------------------------------------------------------------------
# Input pair, cascodes and Cex
# ----------------------------------------------------------------------------

foreach s {-1 1} side {p n} {
    set xc [expr {$s * $x_main}]
    # guard rails in metal1 on the sides that face each other, for the vss plate
    device M2$side sky130_fd_pr__nfet_01v8 $xc $y_cas 0 w $w_main l 0.15 nf $nf_main viagt 100
    device M1$side sky130_fd_pr__nfet_01v8 $xc $y_in  0 w $w_main l 0.15 nf $nf_main viagb 100
    poly_bars $xc $y_cas $w_main $nf_main
    poly_bars $xc $y_in  $w_main $nf_main

    # cascode: drain (odd stripes) below, source above
    set drain [finger_bus $xc $y_cas $w_main $nf_main 1 -1]
    finger_bus $xc $y_cas $w_main $nf_main 0 1
    # input device: drain below, source above
    finger_bus $xc $y_in $w_main $nf_main 1 -1
    finger_bus $xc $y_in $w_main $nf_main 0 1

    # gate bars run inward for vcas, outward for the link and g
    set inner [expr {$x_main - $half_main - 1.3}]
    set link  [expr {$x_main + $half_main + 0.8}]
    foreach yc [list $y_cas $y_in] {
        gate_bars $yc $w_main [expr {$s * $inner}] [expr {$s * ($link + 0.4)}]
        mrect $s metal1 $link [expr {[bar_y $yc $w_main -1] - 0.145}] [expr {$link + 0.4}] \
            [expr {[bar_y $yc $w_main 1] + 0.145}]
    }

    # drain to the tank plane
    set x1 [expr {$x_main - $half_main}]
    set x2 [expr {$x_main + $half_main}]
    mvia $s via2 $x1 [expr {$y_cas - 3.19}] $x2 [expr {$y_cas - 0.41}]
    mvia $s via3 $x1 [expr {$y_cas - 3.19}] $x2 [expr {$y_cas - 0.41}]
    mvia $s via4 [expr {$x1 + 0.2}] [expr {$y_cas - 3.0}] [expr {$x2 - 0.2}] [expr {$y_cas - 0.6}] 0.12

    # c: cascode source to input drain
    mvia $s via2 $x1 [expr {$y_cas + 0.41}] $x2 [expr {$y_cas + 3.19}]
    mvia $s via2 $x1 [expr {$y_in - 3.19}] $x2 [expr {$y_in - 0.41}]
    mrect $s metal3 [expr {$x1 - 0.1}] [expr {$y_cas + 0.3}] [expr {$x2 + 0.1}] [expr {$y_in - 0.3}]
    pin c_$side metal3 [expr {$s * $x_main}] [expr {($y_cas + $y_in) / 2.0}]

    # s: input source, strapped on metal3 and metal4, out to Cex
    mvia $s via2 $x1 [expr {$y_in + 0.41}] $x2 [expr {$y_in + 3.19}]
    mvia $s via3 $x1 [expr {$y_in + 0.41}] $x2 [expr {$y_in + 3.19}]
    mrect $s metal3 $x1 [expr {$y_in + 0.35}] [expr {$x_cex - 4.0}] [expr {$y_in + 3.25}]
    pin s_$side metal4 [expr {$s * $x_main}] [expr {$y_in + 1.8}]

    # vcas across the centre line
    set y_vcas [bar_y $y_cas $w_main 1]
    mvia $s via1 [expr {$inner - 0.13}] [expr {$y_vcas - 0.13}] [expr {$inner + 0.23}] [expr {$y_vcas + 0.13}] 0.05
    mrect $s metal2 0 [expr {$y_vcas - 0.18}] [expr {$inner + 0.3}] [expr {$y_vcas + 0.18}]

    # g: input gate up and out to the top plate of Cex
    # the top gate bar of M1 is widened over its guard (no contacts there) and
    # out past the link, where a via1 row meets a 2 um metal2 column
    set y_gate [bar_y $y_in $w_main 1]
    mrect $s metal1 $inner [expr {$y_in + $w_main / 2.0 + 0.16}] [expr {$link + 1.9}] \
        [expr {$y_in + $w_main / 2.0 + 1.2}]
    mvia $s via1 [expr {$link + 0.07}] [expr {$y_gate - 0.13}] [expr {$link + 1.73}] [expr {$y_gate + 0.13}] 0.05
    set y_g [expr {$y_cex + 6.6}]
    mrect $s metal2 [expr {$link - 0.1}] [expr {$y_gate - 0.18}] [expr {$link + 1.9}] [expr {$y_g + 0.7}]
    mrect $s metal2 [expr {$link - 0.1}] [expr {$y_g - 0.7}] [expr {$x_cex + 1.0}] [expr {$y_g + 0.7}]
    stack $s {via2 via3} [expr {$x_cex - 2.0}] [expr {$y_g - 0.6}] [expr {$x_cex + 0.9}] [expr {$y_g + 0.6}]
    mrect $s metal4 [expr {$x_cex - 2.5}] [expr {$y_cex + 3.0}] [expr {$x_cex + 1.2}] [expr {$y_g + 0.7}]
    pin g_$side metal4 [expr {$s * ($x_cex - 0.5)}] $y_g

    # vss strips in metal1 from the centre line over the guard rails between
    # M2 and M1, so that the two halves' bulk currents meet without the
    # guard rings' local interconnect in their path; each under 3 um, so
    # the normal metal1 spacing holds
    set y1 [expr {$y_cas + $w_main / 2.0 + 0.64}]
    set y2 [expr {$y_in - $w_main / 2.0 - 0.64}]
    mrect $s metal1 0 $y1 [expr {$x_main + $half_main + 0.55}] [expr {$y1 + 2.2}]
    mrect $s metal1 0 [expr {$y2 - 2.2}] [expr {$x_main + $half_main + 0.55}] $y2

    # Cex: top plate g, bottom plate s
    device Cex$side sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x_cex}] $y_cex [expr {$s > 0}] w 8.6 l 8.6
}
pin vcas metal2 0 [bar_y $y_cas $w_main 1]

# ----------------------------------------------------------------------------
# Fixed tank capacitor: two halves across the centre line
# ----------------------------------------------------------------------------
# Each half has its top plate on one side and its bottom plate on the other,
# so d_p and d_n each carry one top and one bottom plate. The metal5 plane of
# a side has via4 only on its own top plate half and on the other's tab.

foreach name {Cfix_a Cfix_b} y [list $y_cfix_a $y_cfix_b] s {1 -1} {
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$s * 0.73}] $y [expr {$s < 0}] \
        w $cfix_side l $cfix_side
    # bottom plate tab on side s
    set edge [expr {$half_cfix + 1.66}]
    set y1 [expr {$y - $half_cfix + 0.5}]
    set y2 [expr {$y + $half_cfix - 0.5}]
    mrect $s metal3 [expr {$edge - 0.2}] [expr {$y - $half_cfix}] [expr {$edge + 2.6}] [expr {$y + $half_cfix}]
    mrect $s metal4 [expr {$edge - 0.5}] [expr {$y - $half_cfix - 0.19}] [expr {$edge + 2.36}] [expr {$y + $half_cfix + 0.19}]
    mvia  $s via3 [expr {$edge + 0.2}] $y1 [expr {$edge + 2.3}] $y2
    mvia  $s via4 [expr {$edge + 0.4}] $y1 [expr {$edge + 2.1}] $y2 0.12
    # top plate to the plane of side -s, through a metal4 ledge above the plate
    top_ledge [expr {-$s}] 1.9 [expr {$half_cfix - 0.8}] [expr {$y + $half_cfix}]
}

# ----------------------------------------------------------------------------
# Switched bank: unit MIMs, top plates on d, bottom plates on x
# ----------------------------------------------------------------------------
# rows from the top: bit 2 twice, bit 1, bit 0 (inner column only)

set rows {{2 2} {2 2} {1 1} {0 {}}}
foreach s {-1 1} side {p n} {
    set count {0 0 0}
    foreach row $rows r {0 1 2 3} {
        set y [expr {$y_bank - $r * $row_pitch}]
        foreach bit $row x [list $x_inner $x_outer] {
            if {$bit eq ""} continue
            set index [lindex $count $bit]
            lset count $bit [expr {$index + 1}]
            device Cb$bit$side$index sky130_fd_pr__cap_mim_m3_1 [expr {$s * $x}] $y [expr {$s > 0}] \
                w $unit l $unit
            top_ledge $s [expr {$x - 4.6}] [expr {$x + 4.4}] [expr {$y + $unit / 2.0}]
        }
    }

    # bottom plates joined per bit
    set plate_top [expr {$y_bank + 6.1}]
    mrect $s metal3 7.17 [expr {$y_bank - 14 - 6.1}] 35.83 $plate_top
    mrect $s metal3 7.17 [expr {$y_bank - 28 - 6.1}] 35.83 [expr {$y_bank - 28 + 6.1}]
    mrect $s metal3 7.17 [expr {$y_bank - 42 - 6.1}] 20.83 [expr {$y_bank - 42 + 6.1}]

    # bias lines down the outer edge to the resistors
    foreach bit {2 1 0} y_stub [list $y_bank [expr {$y_bank - 28}] [expr {$y_bank - 42}]] \
            edge {35.7 35.7 20.7} x_line [lreverse $x_res] {
        mrect $s metal3 $edge [expr {$y_stub - 0.6}] [expr {$x_line + 0.4}] [expr {$y_stub + 0.6}]
        mvia  $s via2 [expr {$x_line - 0.25}] [expr {$y_stub - 0.45}] [expr {$x_line + 0.25}] [expr {$y_stub + 0.45}]
        mrect $s metal2 [expr {$x_line - 0.3}] [expr {$y_res + 15.0}] [expr {$x_line + 0.3}] [expr {$y_stub + 0.5}]
    }
}

# tank planes, one a side
foreach s {-1 1} side {p n} {
    mrect $s metal5 0.8 [expr {$y_bank - 48.5}] 36.5 [expr {$y_cfix_a + $half_cfix + 0.3}]
    mrect $s metal5 0.8 [expr {$y_cfix_a + $half_cfix}] [expr {$x_main + $half_main + 0.4}] [expr {$y_cas - 0.2}]
    pin d_$side metal5 [expr {$s * 6.0}] [expr {$y_cfix_a + $half_cfix + 2.0}]
}

# ----------------------------------------------------------------------------
# Switches at the centre line
# ----------------------------------------------------------------------------
# x_p is bused over the lower half of the fingers and x_n over the upper
# half. The code line is the gate link at the right end of the gate bars.

foreach bit {0 1 2} y $y_switch nf $nf_switch x_line $x_code {
    device Ms$bit sky130_fd_pr__nfet_01v8 0 $y 0 w $w_switch l 0.15 nf $nf
    set low  [finger_bus 0 $y $w_switch $nf 0 -1]
    set high [finger_bus 0 $y $w_switch $nf 1 1]
    foreach s {-1 1} bus [list $low $high] {
        set y1 [lindex $bus 1]
        set y2 [lindex $bus 3]
        mrect $s metal2 0 $y1 7.0 $y2
        mvia  $s via2 6.3 [expr {$y1 + 0.06}] 6.9 [expr {$y2 - 0.06}]
        mrect $s metal3 6.2 $y1 7.3 $y2
    }
    gate_bars $y $w_switch [expr {[stripe_x $nf 0] + 0.1}] [expr {$x_line + 0.15}]
    rect metal1 [expr {$x_line - 0.15}] [expr {$y_pfet + 1.205}] [expr {$x_line + 0.15}] \
        [expr {[bar_y $y $w_switch 1] + 0.145}]
}

# ----------------------------------------------------------------------------
# Bit inverters
# ----------------------------------------------------------------------------

rect metal2 1.0 [expr {$y_pfet - 0.3}] 11.8 [expr {$y_pfet + 0.3}]
rect metal2 1.0 [expr {$y_nfet - 0.3}] 11.8 [expr {$y_nfet + 0.3}]
foreach bit {0 1 2} x $x_code y_line $y_bitb {
    device Mip$bit sky130_fd_pr__pfet_01v8 $x $y_pfet 0 w 2 l 0.15 nf 1
    device Min$bit sky130_fd_pr__nfet_01v8 $x $y_nfet 0 w 1 l 0.15 nf 1

    # source to the well or substrate tap and the rail
    foreach yc [list $y_pfet $y_nfet] {
        rect metal1 [expr {$x - 1.45}] [expr {$yc - 0.2}] [expr {$x - 0.105}] [expr {$yc + 0.2}]
        via mcon [expr {$x - 0.875}] [expr {$yc - 0.3}] [expr {$x - 0.705}] [expr {$yc + 0.3}] 0.03
        via via1 [expr {$x - 1.45}] [expr {$yc - 0.13}] [expr {$x - 1.19}] [expr {$yc + 0.13}] 0.05
    }

    # gate link and output; the unused lower gate pad is grown to the least metal1 area
    rect metal1 [expr {$x - 0.145}] [expr {$y_nfet - 0.99}] [expr {$x + 0.145}] [expr {$y_nfet - 0.66}]
    rect metal1 [expr {$x - 0.145}] [expr {$y_nfet + 0.66}] [expr {$x + 0.145}] [expr {$y_pfet - 1.205}]
    foreach yc [list $y_pfet $y_nfet] {
        rect metal1 [expr {$x + 0.105}] [expr {$yc - 0.2}] [expr {$x + 1.55}] [expr {$yc + 0.2}]
    }
    rect metal1 [expr {$x + 1.25}] [expr {$y_line - 0.2}] [expr {$x + 1.55}] [expr {$y_pfet + 0.2}]
    via via1 [expr {$x + 1.27}] [expr {$y_line - 0.13}] [expr {$x + 1.53}] [expr {$y_line + 0.13}] 0.05
    pin code$bit metal1 $x [expr {($y_nfet + $y_pfet) / 2.0}]
}
pin vdd metal2 1.5 $y_pfet
pin vss metal2 1.5 $y_nfet

# ----------------------------------------------------------------------------
# Switch bias resistors, x to the bit complement
# ----------------------------------------------------------------------------

foreach s {-1 1} side {p n} {
    foreach bit {0 1 2} x $x_res y_line $y_bitb {
        device Rb$bit$side sky130_fd_pr__res_high_po_0p35 [expr {$s * $x}] $y_res 0 w 0.35 l 30
        # top end to the bias line, bottom end to bitb
        mvia $s via1 [expr {$x - 0.13}] [expr {$y_res + 15.6}] [expr {$x + 0.13}] [expr {$y_res + 16.6}] 0.05
        mrect $s metal1 [expr {$x - 0.125}] [expr {$y_line - 0.2}] [expr {$x + 0.125}] [expr {$y_res - 15.0}]
        mvia $s via1 [expr {$x - 0.13}] [expr {$y_line - 0.13}] [expr {$x + 0.13}] [expr {$y_line + 0.13}] 0.05
        mrect $s metal2 [expr {$x + 0.2}] [expr {$y_line - 0.18}] 0 [expr {$y_line + 0.18}]
    }
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

select clear
set order 1
foreach name {g_p g_n s_p s_n d_p d_n vcas code2 code1 code0 vdd vss} {
    findlabel $name
    port make $order
    incr order
}
file mkdir $out_dir
gds write $out_dir/lna_core.gds
puts "wrote $out_dir/lna_core.gds"
quit -noprompt
