set out_dir build/layout
set top octave_cascade
set stages 7

# GEOMETRY (um)
set w_nl 0.72         ;# finger widths of the limits
set w_pl 1.44
set w_ns 0.5          ;# and of the switches
set w_ps 1.0
# u is measured inside a level from its vss tap toward the vdd tap; a level maps u to y = base + dir * u.
set W 4.6
set u_vss 0.23        ;# substrate tap, its pSD 0.3 um from the nmos limit's gate
set u_vdd 9.97        ;# well tap, clear of the pSD grown round the pmos limit
set H [expr {2 * $u_vdd}]
set u_nwell 4.13      ;# 0.31 um from the nmos switch's diffusion
# Device centres (poly centre): limit rows a (outer) and b (inner) share a gate bar
set u_nla 1.165
set u_nlb 2.135
set u_ns 3.475
set u_ps 5.035
set u_plb 6.985       ;# gate poly 0.18 um from the pmos switch's
set u_pla 8.675
# Bands: Metal1 rails and bars, Metal2 bars (low, high), and the dummy slices' Metal1 middle bars
set band {vbn {1.57 1.73} low {2.44 2.73} nsgate {3.02 3.18} out {4.01 4.25} psgate {5.58 5.74}
    high {6.06 6.26} vbp {7.75 7.91} dvss {3.55 3.71} dvdd {3.93 4.09}}
# Contact pitch along a device row: l + 2 * contact-to-gate
set pitch_l 0.88
set pitch_ps 0.51
set pitch_ns 0.51
# Inverters of each level: name, fingers, centre, for the switches and for limit rows a and b. A row b limit
# contact lies over the row a contact of the same net, or clear of row a.
# Level 2 puts octave_invc on the left, so that the three stubs of a slice stand about 1.15 um apart.
set cx_l 2.00
set cx_la 2.30
set cx_cs 0.58
set cx_rs 2.88
set cx_cl 0.715
set cx_ra 2.985
set cx_rb [expr {$cx_ra - 0.44}]
set levels [list \
    [list 0 1 [list l 6 $cx_l] [list l 3 $cx_la] [list l 3 $cx_la]] \
    [list $H -1 [list c 1 $cx_cs r 5 $cx_rs] [list r 3 $cx_ra] [list c 1 $cx_cl r 2 $cx_rb]]]
# Metal3 columns, which are also the bus stubs: x_a (node k: octave_invl's input from below, the output above),
# x_b (node k+3, octave_invr's input), x_c (node k+4, octave_invc's input)
set x_a $cx_l
set x_b [expr {$cx_rs + $pitch_ps / 2}]
set x_c [expr {$cx_cs + $pitch_ps / 2}]
set input [dict create l $x_a r $x_b c $x_c]
# Bus: 17 Metal2 tracks (vss, node 0, vss, node 1, ... node 7, vss), 0.2 um wide and 0.8 um apart: at 0.42 um
# apart a node carried 2.7 fF more, at 0.21 um 10 fF more
set track_w 0.20
set track_pitch 1.0
set ntracks 17
set B [expr {$ntracks * $track_pitch}]
# Metal3 straps at each row end, measured outward from the row's edge
set strap_w 0.6
set strap_at {vss 1.0 vdd 2.0 vbn 3.0 vbp 4.0}

# PAINTING HELPERS

set current ""
proc new_cell {name} {
    global current
    set current $name
    load $name -silent
    box values 0 0 0 0
}
proc place {cell x yy} {
    box values [fmt $x]um [fmt $yy]um [fmt $x]um [fmt $yy]um
    getcell $cell child 0 0
}

proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

set base 0
set dir 1
proc level {b d} { global base dir; set base $b; set dir $d }
proc y {u} { global base dir; return [expr {$base + $dir * $u}] }
proc lrect {layer x1 u1 x2 u2} { rect $layer $x1 [y $u1] $x2 [y $u2] }
proc brect {layer x1 x2 name} { global band; lassign [dict get $band $name] u1 u2; lrect $layer $x1 $u1 $x2 $u2 }
proc lo {name} { global band; return [lindex [dict get $band $name] 0] }
proc hi {name} { global band; return [lindex [dict get $band $name] 1] }
proc mid {name} { return [expr {([lo $name] + [hi $name]) / 2}] }

proc centred_box {x yy} {
    box values [fmt [expr {$x - 0.1}]]um [fmt [expr {$yy - 0.1}]]um [fmt [expr {$x + 0.1}]]um [fmt [expr {$yy + 0.1}]]um
}
# Via1 with its Metal1 stretched along x and its Metal2 along y, and via2, from the kit's via drawers (which read
# the box in internal units)
proc kit_via {which} {
    units internal
    if {$which == 1} { sg13g2::via1_draw horz } else { sg13g2::via2_draw }
    units microns
}
proc via1 {x u} { centred_box $x [y $u]; kit_via 1 }
proc via2 {x u} { centred_box $x [y $u]; kit_via 2 }
# A via1 and via2 stack with a Metal2 pad of dx1..dx2 by du1..du2 round it, large enough for Metal2's minimum area
proc via12 {x u dx1 du1 dx2 du2} {
    via1 $x $u
    via2 $x $u
    lrect m2 [expr {$x + $dx1}] [expr {$u + $du1}] [expr {$x + $dx2}] [expr {$u + $du2}]
}
proc gate_via {x name} {
    set u [mid $name]
    if {$name eq "nsgate"} { via12 $x $u -0.15 -0.16 0.15 0.34 } else { via12 $x $u -0.15 -0.31 0.15 0.19 }
}
proc out_via {x} { via12 $x [mid out] -0.195 -0.155 0.195 0.23 }
proc strap_via {x u} { via12 $x $u -0.25 -0.25 0.25 0.25 }
proc m3_column {x y1 y2} { rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# DEVICES
# One device of the kit's generator, its poly centred at (x, u), gate contacts toward +u ("up") or -u ("down").
# The generator draws at the origin of the cell being edited, so each variant is drawn once in its own cell and
# placed as is: all devices keep the generator's orientation. Its source and drain Metal1 reaches w / 2 + 0.025
# from the poly centre away from the gate contacts and w / 2 - 0.165 toward them.
set made {}
proc device {kind w l nf x u gate} {
    global dir made top current
    set tc [expr {($gate eq "up") == ($dir > 0)}]
    set name ${top}_${kind}[string map {. p} $w]_[string map {. p} $l]_${nf}_[expr {$tc ? "t" : "b"}]
    if {$name ni $made} {
        load $name -silent
        box values 0 0 0 0
        set pars [dict merge [sg13g2::sg13_lv_nmos_defaults] [list w $w l $l nf $nf topc $tc botc [expr {!$tc}] \
            viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]]
        if {$kind eq "p"} { sg13g2::sg13_lv_pmos_draw $pars } else { sg13g2::sg13_lv_nmos_draw $pars }
        lappend made $name
        units microns
        load $current -silent
    }
    place $name $x [y $u]
}

# x of contact j of a device row centred at cx; the switches' gate via sits over an output contact of both
# switch rows, next to the centre
proc contact {cx nf pitch j} { return [expr {$cx + ($j - $nf / 2.0) * $pitch}] }
proc gate_span {cx nf pitch half} {
    set reach [expr {($nf - 1) / 2.0 * $pitch + $half}]
    return [list [expr {$cx - $reach}] [expr {$cx + $reach}]]
}
proc gate_via_x {cx nf} {
    global pitch_ps
    set j [expr {$nf / 2}]
    if {$j % 2 == 0} { set j [expr {$nf % 2 ? $j + 1 : $j - 1}] }
    return [expr {$cx + ($j - $nf / 2.0) * $pitch_ps}]
}

# Tap rows: a contact strip with its diffusion and Metal1 (the kit's contact drawer), the diffusion the whole
# slice wide so that neighbours join
proc tap_row {kind yy} {
    global W
    box values [fmt [expr {$W / 2.0}]]um [fmt $yy]um [fmt [expr {$W / 2.0}]]um [fmt $yy]um
    if {$kind eq "p"} {
        sg13g2::draw_contact [expr {$W - 0.4}] 0.16 0.07 0.05 0.16 psd psc m1 vert
        rect psd 0 [expr {$yy - 0.15}] $W [expr {$yy + 0.15}]
    } else {
        sg13g2::draw_contact [expr {$W - 0.4}] 0.16 0.07 0.05 0.16 nsd nsc m1 vert
        rect nsd 0 [expr {$yy - 0.15}] $W [expr {$yy + 0.15}]
    }
}

# The devices, taps and rails of a slice, the same in node and dummy slices
proc slice_devices {} {
    global levels W H w_nl w_pl w_ns w_ps u_vss u_vdd u_nwell u_nla u_nlb u_ns u_ps u_plb u_pla
    rect nwell 0 $u_nwell $W [expr {$H - $u_nwell}]
    tap_row n $u_vdd
    rect m1 0 [expr {$u_vdd - 0.29}] $W [expr {$u_vdd + 0.29}]
    tap_row p $u_vss
    rect m1 0 0.1 $W 0.6
    tap_row p [expr {$H - $u_vss}]
    rect m1 0 [expr {$H - 0.6}] $W [expr {$H - 0.1}]
    foreach lv $levels {
        lassign $lv b d switches rowa rowb
        level $b $d
        foreach {name nf cx} $switches {
            device n $w_ns 0.13 $nf $cx $u_ns down
            device p $w_ps 0.13 $nf $cx $u_ps up
        }
        foreach {name nf cx} $rowa {
            device n $w_nl 0.5 $nf $cx $u_nla up
            device p $w_pl 0.5 $nf $cx $u_pla down
        }
        foreach {name nf cx} $rowb {
            device n $w_nl 0.5 $nf $cx $u_nlb down
            device p $w_pl 0.5 $nf $cx $u_plb up
        }
    }
}

# Limit contact columns of a level: x -> {row {inverter private} ...} for rows a and b, private for the even
# contacts (low, high), shared for the odd ones (vss, vdd)
proc limit_columns {rowa rowb} {
    global pitch_l
    set cols [dict create]
    foreach row {a b} invs [list $rowa $rowb] {
        foreach {name nf cx} $invs {
            for {set j 0} {$j <= $nf} {incr j} {
                dict set cols [fmt [contact $cx $nf $pitch_l $j]] $row [list $name [expr {$j % 2 == 0}]]
            }
        }
    }
    return $cols
}

# WIRING OF A NODE SLICE

proc level_wiring {switches rowa rowb links} {
    global W u_nla u_nlb u_ns u_ps u_plb u_pla u_vss u_vdd pitch_ns pitch_ps input
    set lo [dict create]
    set hi [dict create]
    # Limits: private contacts toward the switches on Metal2 to their bars, shared ones to the rails: row a on
    # Metal1, row b on Metal2 to row a's contact of the same net or, with none under it, to the rail
    dict for {x col} [limit_columns $rowa $rowb] {
        set a [dict exists $col a]
        set b [dict exists $col b]
        if {$a} { lassign [dict get $col a] name_a private_a }
        if {$b} { lassign [dict get $col b] name_b private_b }
        if {$a && $b && $private_a && !($private_b && $name_a eq $name_b)} { error "limit column at $x crosses" }
        if {$a && !$private_a} {
            lrect m1 [expr {$x - 0.13}] 0.55 [expr {$x + 0.13}] [expr {$u_nla - 0.25}]
            lrect m1 [expr {$x - 0.13}] [expr {$u_pla + 0.4}] [expr {$x + 0.13}] [expr {$u_vdd - 0.2}]
        }
        if {$b && !$private_b} {
            via1 $x [expr {$u_nlb - 0.05}]    ;# low on the contact, so that its Metal2 clears the low bar
            via1 $x [expr {$u_plb - 0.095}]
            if {$a} {
                via1 $x [expr {$u_nla - 0.095}]
                via1 $x [expr {$u_pla + 0.095}]
                set nbot [expr {$u_nla - 0.24}]
                set ptop [expr {$u_pla + 0.24}]
            } else {
                via1 $x 0.35    ;# middle of the vss rail
                via1 $x $u_vdd
                set nbot 0.205
                set ptop [expr {$u_vdd + 0.145}]
            }
            lrect m2 [expr {$x - 0.1}] $nbot [expr {$x + 0.1}] [expr {$u_nlb + 0.095}]
            lrect m2 [expr {$x - 0.1}] [expr {$u_plb - 0.24}] [expr {$x + 0.1}] $ptop
        }
        set name ""
        if {$b && $private_b} {
            via1 $x [expr {$u_nlb + 0.095}]
            via1 $x [expr {$u_plb - 0.095}]
            set nbot [expr {$u_nlb - 0.05}]
            set ptop [expr {$u_plb + 0.05}]
            set name $name_b
        }
        if {$a && $private_a} {
            via1 $x [expr {$u_nla - 0.095}]
            via1 $x [expr {$u_pla + 0.095}]
            set nbot [expr {$u_nla - 0.24}]
            set ptop [expr {$u_pla + 0.24}]
            set name $name_a
        }
        if {$name ne ""} {
            lrect m2 [expr {$x - 0.1}] $nbot [expr {$x + 0.1}] [mid low]
            lrect m2 [expr {$x - 0.1}] [mid high] [expr {$x + 0.1}] $ptop
            dict lappend lo $name [expr {$x - 0.1}] [expr {$x + 0.1}]
            dict lappend hi $name [expr {$x - 0.1}] [expr {$x + 0.1}]
        }
    }
    # Switches: private contacts to the bars on Metal2, the output contacts to the output bar on Metal1
    set out {}
    foreach {name nf cx} $switches {
        for {set j 0} {$j <= $nf} {incr j} {
            set xn [contact $cx $nf $pitch_ns $j]
            set xp [contact $cx $nf $pitch_ps $j]
            if {$j % 2 == 0} {
                via1 $xn [expr {$u_ns + 0.095}]
                lrect m2 [expr {$xn - 0.1}] [mid low] [expr {$xn + 0.1}] [expr {$u_ns + 0.24}]
                via1 $xp [expr {$u_ps - 0.095}]
                lrect m2 [expr {$xp - 0.1}] [expr {$u_ps - 0.24}] [expr {$xp + 0.1}] [mid high]
                dict lappend lo $name [expr {$xn - 0.1}] [expr {$xn + 0.1}]
                dict lappend hi $name [expr {$xp - 0.1}] [expr {$xp + 0.1}]
            } else {
                lrect m1 [expr {$xn - 0.13}] [expr {$u_ns + 0.05}] [expr {$xn + 0.13}] [hi out]
                lrect m1 [expr {$xp - 0.13}] [lo out] [expr {$xp + 0.13}] [expr {$u_ps - 0.25}]
                lappend out [expr {$xn - 0.13}] [expr {$xn + 0.13}]
            }
        }
        # Switch gate bars with the input's vias on both
        set x [dict get $input $name]
        if {abs([gate_via_x $cx $nf] - $x) > 1e-6} { error "the input column misses $name's gate" }
        lassign [gate_span $cx $nf $pitch_ns 0.13] g1 g2
        set g1 [tcl::mathfunc::min $g1 [expr {$x - 0.145}]]
        set g2 [tcl::mathfunc::max $g2 [expr {$x + 0.145}]]
        if {[dict exists $links $name]} {
            set g1 [tcl::mathfunc::min $g1 [expr {[dict get $links $name] - 0.1}]]
            set g2 [tcl::mathfunc::max $g2 [expr {[dict get $links $name] + 0.1}]]
        }
        brect m1 $g1 $g2 nsgate
        brect m1 $g1 $g2 psgate
        if {[dict exists $links $name]} {
            # Metal1 link beside the switches from one gate bar to the other, where the input's column is taken
            set xl [dict get $links $name]
            lrect m1 [expr {$xl - 0.1}] [lo nsgate] [expr {$xl + 0.1}] [hi psgate]
            gate_via $x nsgate
        } else {
            gate_via $x nsgate
            gate_via $x psgate
        }
    }
    foreach name [dict keys $lo] {
        brect m2 [tcl::mathfunc::min {*}[dict get $lo $name]] [tcl::mathfunc::max {*}[dict get $lo $name]] low
        brect m2 [tcl::mathfunc::min {*}[dict get $hi $name]] [tcl::mathfunc::max {*}[dict get $hi $name]] high
    }
    brect m1 0 $W vbn
    brect m1 0 $W vbp
    return $out
}

proc slice_wiring {} {
    global levels H x_a x_b x_c cx_l
    # Level 1: octave_invl; its input comes up x_a from the bus below to the nmos switch's gate bar, and a Metal1
    # link on the right joins the pmos switch's gate bar, so that x_a above can take the output down to level 1
    lassign [lindex $levels 0] b d switches rowa rowb
    level $b $d
    set out [level_wiring $switches $rowa $rowb [dict create l [expr {$cx_l + 2.2}]]]
    lappend out [expr {$x_a - 0.145}] [expr {$x_a + 0.145}]
    brect m1 [tcl::mathfunc::min {*}$out] [tcl::mathfunc::max {*}$out] out
    out_via $x_a
    # Level 2: octave_invr and octave_invc; their inputs come down x_b and x_c to both switch gate bars
    lassign [lindex $levels 1] b d switches rowa rowb
    level $b $d
    set out [level_wiring $switches $rowa $rowb {}]
    lappend out [expr {$x_a - 0.145}] [expr {$x_a + 0.145}]
    brect m1 [tcl::mathfunc::min {*}$out] [tcl::mathfunc::max {*}$out] out
    out_via $x_a
    stub_columns
}

# Metal3 columns of a slice, in node and dummy slices alike: x_a from the bus below to level 1's nmos switch gate
# bar and from the bus above to level 1's output bar, x_b and x_c from the bus above to level 2's pmos switch
# gate bar
proc stub_columns {} {
    global H x_a x_b x_c
    level 0 1
    m3_column $x_a 0 [y [expr {[mid nsgate] + 0.1}]]
    m3_column $x_a [y [expr {[mid out] - 0.1}]] $H
    level $H -1
    m3_column $x_b [y [expr {[mid psgate] + 0.1}]] $H
    m3_column $x_c [y [expr {[mid psgate] + 0.1}]] $H
}

# WIRING OF A DUMMY SLICE
# Every terminal on its own rail: nmos to vss, pmos to vdd, through Metal1 only. The limits' contacts run to the
# tap rails across their shared gate bar; a Metal1 spine on the side away from the node slices joins the
# switches' gate bars and middle bars to the rails. The stub columns are those of a node slice, and the bus
# grounds them.

proc dummy_level {switches rowa rowb spine} {
    global u_nla u_nlb u_ns u_ps u_plb u_pla u_vdd w_nl w_pl w_ns w_ps pitch_l pitch_ns pitch_ps
    # Limit contacts to the rails across the shared gate bar; a row b contact with no row a contact under it
    # goes to the switches' gate bar instead
    set lim [list $spine]
    set sw [list $spine]
    dict for {x col} [limit_columns $rowa $rowb] {
        if {[dict exists $col a]} {
            set ntop [expr {[dict exists $col b] ? $u_nlb + $w_nl / 2 + 0.025 : $u_nla + $w_nl / 2 - 0.165}]
            set pbot [expr {[dict exists $col b] ? $u_plb - $w_pl / 2 - 0.025 : $u_pla - $w_pl / 2 + 0.165}]
            lrect m1 [expr {$x - 0.13}] 0.55 [expr {$x + 0.13}] $ntop
            lrect m1 [expr {$x - 0.13}] $pbot [expr {$x + 0.13}] [expr {$u_vdd - 0.2}]
            if {[dict exists $col b]} { lappend lim [expr {$x - 0.13}] [expr {$x + 0.13}] }
        } else {
            lrect m1 [expr {$x - 0.13}] [expr {$u_nlb - $w_nl / 2 + 0.165}] [expr {$x + 0.13}] [hi nsgate]
            lrect m1 [expr {$x - 0.13}] [lo psgate] [expr {$x + 0.13}] [expr {$u_plb + $w_pl / 2 - 0.165}]
            lappend sw [expr {$x - 0.13}] [expr {$x + 0.13}]
        }
    }
    foreach invs [list $rowa $rowb] {
        foreach {name nf cx} $invs { lappend lim {*}[gate_span $cx $nf $pitch_l 0.23] }
    }
    set mid [list $spine]
    foreach {name nf cx} $switches {
        for {set j 0} {$j <= $nf} {incr j} {
            set xn [contact $cx $nf $pitch_ns $j]
            set xp [contact $cx $nf $pitch_ps $j]
            lrect m1 [expr {$xn - 0.13}] [expr {$u_ns + 0.05}] [expr {$xn + 0.13}] [hi dvss]
            lrect m1 [expr {$xp - 0.13}] [lo dvdd] [expr {$xp + 0.13}] [expr {$u_ps - 0.25}]
            lappend mid [expr {$xn - 0.13}] [expr {$xn + 0.13}] [expr {$xp - 0.13}] [expr {$xp + 0.13}]
        }
        lappend sw {*}[gate_span $cx $nf $pitch_ns 0.13] {*}[gate_span $cx $nf $pitch_ps 0.13]
    }
    foreach span [list $lim $sw $mid $mid $sw $lim] name {vbn nsgate dvss dvdd psgate vbp} {
        brect m1 [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $name
    }
    lrect m1 [expr {$spine - 0.1}] 0.55 [expr {$spine + 0.1}] [hi dvss]
    lrect m1 [expr {$spine - 0.1}] [lo dvdd] [expr {$spine + 0.1}] [expr {$u_vdd - 0.2}]
    # Fill between the spine and the switch straps next to it
    set bottoms [list [expr {$u_ns - $w_ns / 2 + 0.165}] [lo dvdd]]
    set tops [list [hi dvss] [expr {$u_ps + $w_ps / 2 - 0.165}]]
    foreach pitch [list $pitch_ns $pitch_ps] u1 $bottoms u2 $tops {
        foreach {name nf cx} $switches {
            for {set j 0} {$j <= $nf} {incr j} {
                set x [contact $cx $nf $pitch $j]
                if {abs($x - $spine) < 0.6} { lrect m1 $spine $u1 $x $u2 }
            }
        }
    }
}

proc dummy_wiring {side} {
    global levels
    foreach lv $levels {
        lassign $lv b d switches rowa rowb
        level $b $d
        set xs [dict keys [limit_columns $rowa $rowb]]
        set spine [expr {$side eq "left" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
        dummy_level $switches $rowa $rowb $spine
    }
    stub_columns
}

# CELLS

new_cell ${top}_slice
slice_devices
slice_wiring

foreach side {left right} {
    new_cell ${top}_dummy_$side
    slice_devices
    dummy_wiring $side
}

# A row: dummy, eight node slices, dummy, and its rails taken out to the straps. The limit rails leave on Metal2
# over the dummy slices, whose gates sit on vss and vdd, from a via near the outer edge of node slices 0 and 7.
new_cell ${top}_row
place ${top}_dummy_left 0 0
for {set k 0} {$k < 8} {incr k} { place ${top}_slice [expr {($k + 1) * $W}] 0 }
place ${top}_dummy_right [expr {9 * $W}] 0
set L [expr {10 * $W}]
set s_vss [dict get $strap_at vss]
set s_vdd [dict get $strap_at vdd]
set s_vbn [dict get $strap_at vbn]
set s_vbp [dict get $strap_at vbp]
level 0 1
foreach {y1 y2} [list 0.1 0.6 [expr {$H - 0.6}] [expr {$H - 0.1}]] {
    rect m1 [expr {-$s_vss - 0.35}] $y1 0 $y2
    rect m1 $L $y1 [expr {$L + $s_vss + 0.35}] $y2
    foreach x [list [expr {-$s_vss}] [expr {$L + $s_vss}]] { strap_via $x [expr {($y1 + $y2) / 2}] }
}
rect m1 [expr {-$s_vdd - 0.35}] [expr {$u_vdd - 0.29}] 0 [expr {$u_vdd + 0.29}]
rect m1 $L [expr {$u_vdd - 0.29}] [expr {$L + $s_vdd + 0.35}] [expr {$u_vdd + 0.29}]
foreach x [list [expr {-$s_vdd}] [expr {$L + $s_vdd}]] { strap_via $x $u_vdd }
rect nwell -0.6 $u_nwell [expr {$L + 0.6}] [expr {$H - $u_nwell}]
foreach lv $levels {
    lassign $lv b d
    level $b $d
    set xl [expr {$W + ($d > 0 ? 0.3 : 0.715)}]
    set xr [expr {9 * $W - 0.3}]
    foreach {name s} [list vbn $s_vbn vbp $s_vbp] {
        set u [mid $name]
        via1 $xl $u
        via1 $xr $u
        lrect m2 [expr {-$s - 0.1}] [expr {$u - 0.1}] [expr {$xl + 0.1}] [expr {$u + 0.1}]
        lrect m2 [expr {$xr - 0.1}] [expr {$u - 0.1}] [expr {$L + $s + 0.1}] [expr {$u + 0.1}]
        via2 [expr {-$s}] $u
        via2 [expr {$L + $s}] $u
    }
}

# A bus: node k on track 2k+1 between vss shields, every node track the row's length. In column k the stubs x_a,
# x_b and x_c land on nodes k, k+3 and k+4; the dummy columns' stubs land on the bottom shield.
new_cell ${top}_bus
level 0 1
for {set i 0} {$i < $ntracks} {incr i} {
    set yc [expr {$track_pitch / 2 + $i * $track_pitch}]
    if {$i % 2 == 0} {
        rect m2 [expr {-$s_vss - 0.3}] [expr {$yc - $track_w / 2}] [expr {$L + $s_vss + 0.3}] [expr {$yc + $track_w / 2}]
        via2 [expr {-$s_vss}] $yc
        via2 [expr {$L + $s_vss}] $yc
    } else {
        rect m2 0 [expr {$yc - $track_w / 2}] $L [expr {$yc + $track_w / 2}]
    }
}
for {set col 0} {$col < 10} {incr col} {
    set x0 [expr {$col * $W}]
    set k [expr {$col - 1}]
    foreach x [list $x_a $x_b $x_c] shift {0 3 4} {
        m3_column [expr {$x0 + $x}] 0 $B
        if {$col == 0 || $col == 9} {
            set i 0
        } else {
            set i [expr {2 * (($k + $shift) % 8) + 1}]
        }
        via2 [expr {$x0 + $x}] [expr {$track_pitch / 2 + $i * $track_pitch}]
    }
}

# The cascade: buses 0 (in) to 7 (out) and rows 1 to 7 between them, with the straps and the port labels
new_cell $top
level 0 1
for {set b 0} {$b <= $stages} {incr b} {
    place ${top}_bus 0 [expr {$b * ($B + $H)}]
    if {$b < $stages} { place ${top}_row 0 [expr {$b * ($B + $H) + $B}] }
}
set height [expr {($stages + 1) * $B + $stages * $H}]
foreach net {vss vdd vbn vbp} {
    set s [dict get $strap_at $net]
    foreach x [list [expr {-$s}] [expr {$L + $s}]] {
        rect m3 [expr {$x - $strap_w / 2}] 0 [expr {$x + $strap_w / 2}] $height
    }
    set x [expr {-$s}]
    box values [fmt [expr {$x - 0.2}]]um [fmt [expr {$height / 2 - 0.2}]]um [fmt [expr {$x + 0.2}]]um [fmt [expr {$height / 2 + 0.2}]]um
    label $net c metal3
    port make
}
foreach {prefix b} [list in 0 out $stages] {
    for {set k 0} {$k < 8} {incr k} {
        set yc [expr {$b * ($B + $H) + $track_pitch / 2 + (2 * $k + 1) * $track_pitch}]
        rect m2 0.2 [expr {$yc - $track_w / 2}] 1.2 [expr {$yc + $track_w / 2}]
        label $prefix$k c metal2
        port make
    }
}

file mkdir $out_dir
select top cell
puts "octave_cascade: slice [fmt $W] um, row [fmt $L] by [fmt $H] um, bus [fmt $B] um high;\
    [fmt [expr {$L + 2 * ([dict get $strap_at vbp] + $strap_w / 2)}]] by [fmt $height] um with the straps"
gds write $out_dir/$top.gds
quit -noprompt
