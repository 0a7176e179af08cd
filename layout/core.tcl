# device sizes: total width (um), fingers, length (um)
namespace eval cml2cmos {
    variable xm1_w 6.4;   variable xm1_nf 2; variable xm1_l 0.3
    variable xm2_w 6.4;   variable xm2_nf 2; variable xm2_l 0.3
    variable xm3_w 4.0;   variable xm3_nf 1; variable xm3_l 0.35
    variable xm4_w 4.0;   variable xm4_nf 1; variable xm4_l 0.35
    variable xm5_w 45.28; variable xm5_nf 8; variable xm5_l 0.7
    variable xm6_w 5.66;  variable xm6_nf 1; variable xm6_l 0.7
    variable xm7_w 0.5;   variable xm7_nf 1; variable xm7_l 0.15
    variable xm8_w 12;  variable xm8_nf 4; variable xm8_l 0.35
    variable xm9_w 5.0;   variable xm9_nf 2; variable xm9_l 0.3
    variable xm10_w 8.0;  variable xm10_nf 2; variable xm10_l 0.15
    variable xm11_w 0.5;  variable xm11_nf 1; variable xm11_l 0.15
    variable xm12_w 16.0; variable xm12_nf 4; variable xm12_l 0.35
    variable xm13_w 8.8;  variable xm13_nf 2; variable xm13_l 0.3
    variable xm14_w 1.0;  variable xm14_nf 1; variable xm14_l 0.15
    variable xm15_w 0.5;  variable xm15_nf 1; variable xm15_l 0.15
    variable xm16_w 16.0; variable xm16_nf 4; variable xm16_l 0.15
    variable xr1_w 1.41;  variable xr1_l 16.0
}

# drawing primitives, all in um

proc cml2cmos::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc cml2cmos::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cml2cmos::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cml2cmos::mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li up to met2 at one point
proc cml2cmos::stack {x y} {
    mcon $x $y
    via1 $x $y
}

proc cml2cmos::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cml2cmos::hwire {layer y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# tap strip under a supply band: ptap in the substrate or ntap in a well
proc cml2cmos::tap {kind x1 x2 y} {
    if {$kind == "p"} {
        set diff psd; set cont psc
    } else {
        set diff nsd; set cont nsc
    }
    rect $diff $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# one generated cell per distinct parameter set
proc cml2cmos::gencell {device params} {
    set full [magic::gencell_defaults $device sky130 $params]
    set name ${device}_[magic::get_gencell_hash $full]
    if {[cellname list exists $name] == 0} {
        set name [magic::gencell_makecell sky130::$device {*}$params]
    }
    return $name
}

# finger pitch of the kit's generator, which stretches short multi-finger gates
proc cml2cmos::pitch {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    return [expr {2 * [snap $half] + 0.29}]
}

# half the diffusion width
proc cml2cmos::halfwidth {l nf} {
    return [expr {$nf * [pitch $l $nf] / 2.0 + 0.145}]
}

# place a MOSFET with its diffusion centred on x and its bottom edge at ybot,
# and return where its terminals land. The offsets follow the kit's mos_draw.
# With a top contact only, the gate sits (gtpc + 0.035)/2 below the cell
# origin, and fingers under 0.26 um alternate their poly contacts.
proc cml2cmos::mos {name device w l nf x ybot {pads top}} {
    set fingerw [snap [expr {double($w) / $nf}]]
    set intc [expr {$nf > 1 && $l < 0.26}]
    if {$intc} {set pads both}
    set topc 1
    set botc [expr {$pads == "both" ? 1 : 0}]
    set params [list w $fingerw l $l nf $nf m 1 guard 0 topc $topc botc $botc viagate 0]
    set cell [gencell $device $params]

    if {[string match *pfet* $device]} {set gtpc 0.32} else {set gtpc 0.275}
    set pitch [pitch $l $nf]
    set yg [expr {$ybot + $fingerw / 2.0}]
    if {$botc} {
        set y0 $yg
    } else {
        set y0 [expr {$yg + [snap [expr {($gtpc + 0.035) / 2.0}]]}]
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y0}um
    identify $name

    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [snap [expr {$x + ($j - $nf / 2.0) * $pitch}]]
    }
    set gates {}
    set sides {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [snap [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]]
        if {$intc} {
            lappend sides [expr {$k % 2 ? "top" : "bottom"}]
        } else {
            lappend sides top
        }
    }
    set padhalf [expr {($l > 0.33 ? $l : 0.33) / 2.0}]
    set half [halfwidth $l $nf]
    return [dict create contacts $contacts gates $gates sides $sides \
        bottom $ybot top [expr {$ybot + $fingerw}] w $fingerw \
        left [expr {$x - $half}] right [expr {$x + $half}] \
        padtop [expr {$ybot + $fingerw + $gtpc}] \
        padbottom [expr {$ybot - $gtpc}] padhalf $padhalf]
}

# extend source/drain strips (met1) of the given contact indices to y
proc cml2cmos::strips {dev indices y} {
    foreach j $indices {
        set x [lindex [dict get $dev contacts] $j]
        if {$y < [dict get $dev bottom]} {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $dev bottom]
        } else {
            rect m1 [expr {$x - 0.115}] [dict get $dev top] [expr {$x + 0.115}] $y
        }
    }
}

# strips up or down to y, joined there by a met1 bar
proc cml2cmos::bar {dev indices y} {
    strips $dev $indices [expr {$y < [dict get $dev bottom] ? $y - 0.16 : $y + 0.16}]
    set xs {}
    foreach j $indices {lappend xs [lindex [dict get $dev contacts] $j]}
    hwire m1 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.115}]
}

# contact indices j with j % 4 == phase, for ABBA finger patterns
proc cml2cmos::phase {dev phase} {
    set list {}
    for {set j 0} {$j < [llength [dict get $dev contacts]]} {incr j} {
        if {$j % 4 == $phase} {lappend list $j}
    }
    return $list
}

proc cml2cmos::even {dev} {
    set list {}
    for {set j 0} {$j < [llength [dict get $dev contacts]]} {incr j 2} {lappend list $j}
    return $list
}

proc cml2cmos::odd {dev} {
    set list {}
    for {set j 1} {$j < [llength [dict get $dev contacts]]} {incr j 2} {lappend list $j}
    return $list
}

# join the poly contacts of every finger with li, closing top and bottom rows
# through a strip beside the outer contact on the given side, and return the
# bar end on that side, reach beyond it, on the top row (or the bottom one)
proc cml2cmos::gatebar {dev side reach {row top}} {
    set gates [dict get $dev gates]
    set sides [dict get $dev sides]
    set ph [dict get $dev padhalf]
    set contacts [dict get $dev contacts]
    if {$side == "left"} {
        set edge [expr {[lindex $contacts 0] - 0.425}]
        set far [expr {$edge - $reach}]
    } else {
        set edge [expr {[lindex $contacts end] + 0.425}]
        set far [expr {$edge + $reach}]
    }
    set used {}
    foreach which {top bottom} {
        set xs {}
        foreach g $gates s $sides {
            if {$s == $which} {lappend xs $g}
        }
        if {[llength $xs] == 0} continue
        lappend used $which
        set y [dict get $dev pad$which]
        set lo [expr {[lindex $xs 0] - $ph}]
        set hi [expr {[lindex $xs end] + $ph}]
        if {$side == "left"} {set lo $far} else {set hi $far}
        rect li $lo [expr {$y - 0.085}] $hi [expr {$y + 0.085}]
    }
    if {[llength $used] == 2} {
        set x1 [expr {$side == "left" ? $edge : $edge - 0.17}]
        rect li $x1 [expr {[dict get $dev padbottom] - 0.085}] \
            [expr {$x1 + 0.17}] [expr {[dict get $dev padtop] + 0.085}]
    }
    return [list $far [dict get $dev pad$row]]
}

# move x left until it clears every vertical wire listed in avoid
proc cml2cmos::clear {x avoid} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach a $avoid {
            if {abs($x - $a) < 0.499} {
                set x [snap [expr {$a - 0.5}]]
                set moved 1
            }
        }
    }
    return $x
}

# tie the given drain strips to the top poly contact bar
proc cml2cmos::tie {dev indices} {
    set y [dict get $dev padtop]
    set ph [dict get $dev padhalf]
    foreach j $indices {
        set x [lindex [dict get $dev contacts] $j]
        set g [lindex [dict get $dev gates] [expr {$j < [llength [dict get $dev gates]] ? $j : $j - 1}]]
        rect li [expr {$x - 0.085}] [dict get $dev top] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect li [expr {min($x - 0.085, $g - $ph)}] [expr {$y - 0.085}] \
            [expr {max($x + 0.085, $g + $ph)}] [expr {$y + 0.085}]
    }
}

# dummy gate, source and drain on one li cap
proc cml2cmos::dummycap {dev} {
    set contacts [dict get $dev contacts]
    rect li [expr {[lindex $contacts 0] - 0.085}] [dict get $dev top] \
        [expr {[lindex $contacts end] + 0.085}] [expr {[dict get $dev padtop] + 0.085}]
}

proc cml2cmos::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc draw_cml2cmos {} {
    return [cml2cmos::draw]
}

proc cml2cmos::draw {} {
    foreach var [info vars ::cml2cmos::x*] {variable [namespace tail $var]}
    if {$xm1_nf != $xm2_nf || $xm1_w != $xm2_w || $xm1_l != $xm2_l} {
        error "cml2cmos: the ABBA pair needs XM1 and XM2 of one size"
    }
    if {$xm3_nf != $xm4_nf || $xm3_w != $xm4_w || $xm3_l != $xm4_l} {
        error "cml2cmos: the mirror needs XM3 and XM4 of one size"
    }
    # these gates are wired on one row of poly contacts, which the kit draws
    # only for lengths of 0.26 um and more (or a single finger)
    foreach {device l nf} [list XM1 $xm1_l [expr {2 * $xm1_nf}] XM3 $xm3_l [expr {2 * $xm3_nf}] \
            XM5 $xm5_l $xm5_nf XM6 $xm6_l $xm6_nf] {
        if {$nf > 1 && $l < 0.26} {
            error "cml2cmos: $device needs L of 0.26 um or more with several fingers"
        }
    }

    cellname create cml2cmos
    load cml2cmos

    set nfet sky130_fd_pr__nfet_01v8
    set nfet_lvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
    # bands stay 0.2 um inside the top and bottom edges, so that the cells
    # above and below can abut with rails of other nets
    set band 2.0
    set edge 0.2
    set nrow [expr {$edge + $band + 1.0}]
    set vss_high [expr {$edge + $band - 0.1}]
    set x_pd 1.0

    # tail, its diode and the bias pull-down
    set m7 [mos XM7 $nfet $xm7_w $xm7_l $xm7_nf [expr {$x_pd + 1.6}] $nrow]
    set x_ibias [expr {[dict get $m7 right] + 0.635}]
    set x6 [expr {$x_ibias + 0.86 + [halfwidth $xm6_l $xm6_nf]}]
    set x_inp [expr {$x6 + [halfwidth $xm6_l $xm6_nf] + 0.46}]

    set pair_nf [expr {$xm1_nf + $xm2_nf}]
    set dummy_half [halfwidth $xm1_l 1]
    set dummy_off [expr {[halfwidth $xm1_l $pair_nf] + 0.27 + $dummy_half}]
    set span [expr {max([halfwidth $xm5_l $xm5_nf], $dummy_off + $dummy_half)}]
    set x_tail [expr {$x_inp + 0.695 + $span}]
    set x_inn [expr {$x_tail + $span + 0.695}]

    set top5 [expr {$nrow + max(double($xm5_w) / $xm5_nf, double($xm6_w) / $xm6_nf)}]
    set m5 [mos XM5 $nfet $xm5_w $xm5_l $xm5_nf $x_tail [expr {$top5 - double($xm5_w) / $xm5_nf}]]
    set m6 [mos XM6 $nfet $xm6_w $xm6_l $xm6_nf $x6 [expr {$top5 - double($xm6_w) / $xm6_nf}]]
    strips $m7 [even $m7] $vss_high
    strips $m6 [even $m6] $vss_high
    strips $m5 [even $m5] $vss_high

    set m5pad [dict get $m5 padtop]
    set tail_y [expr {$m5pad + 0.425}]
    bar $m5 [odd $m5] $tail_y

    # ibias ties XM6 as a diode and feeds the XM5 gates
    rect li [expr {[lindex [dict get $m6 gates] 0] - [dict get $m6 padhalf]}] [expr {$m5pad - 0.085}] \
        [expr {[lindex [dict get $m5 gates] end] + [dict get $m5 padhalf]}] [expr {$m5pad + 0.085}]
    tie $m6 [odd $m6]
    strips $m6 [odd $m6] [expr {$tail_y + 0.16}]
    strips $m7 [odd $m7] [expr {$tail_y + 0.16}]
    hwire m1 $tail_y [expr {[lindex [dict get $m7 contacts] 1] - 0.115}] \
        [expr {[lindex [dict get $m6 contacts] end] + 0.115}]
    via1 $x_ibias $tail_y

    # pd picks up XM7 on its way to the track
    set end [gatebar $m7 left [expr {[lindex [dict get $m7 contacts] 0] - 0.425 - $x_pd}]]
    stack $x_pd [lindex $end 1]

    # input pair, fingers ABBA about a shared tail, dummies on their own diffusion
    set pair_pad [expr {$m5pad + 0.725}]
    set pair_bottom [expr {$pair_pad + 0.275}]
    set pair [mos XPAIR $nfet [expr {$xm1_w + $xm2_w}] $xm1_l $pair_nf $x_tail $pair_bottom both]
    set pc [dict get $pair contacts]
    set pg [dict get $pair gates]
    set ph [dict get $pair padhalf]
    set dl [mos XDUM1 $nfet [expr {double($xm1_w) / $xm1_nf}] $xm1_l 1 [expr {$x_tail - $dummy_off}] $pair_bottom]
    set dr [mos XDUM2 $nfet [expr {double($xm1_w) / $xm1_nf}] $xm1_l 1 [expr {$x_tail + $dummy_off}] $pair_bottom]
    dummycap $dl
    dummycap $dr
    strips $pair [odd $pair] [expr {$tail_y - 0.16}]

    # dummies reach vss through the outer XM5 source strips
    set jog [expr {$tail_y + 0.47}]
    foreach dummy [list $dl $dr] inner {0 1} outer [list 0 [lindex [even $m5] end]] {
        set xd [lindex [dict get $dummy contacts] $inner]
        set xs [lindex [dict get $m5 contacts] $outer]
        strips $m5 [list $outer] [expr {$jog + 0.16}]
        strips $dummy [list $inner] [expr {$jog - 0.16}]
        hwire m1 $jog [expr {min($xd, $xs) - 0.115}] [expr {max($xd, $xs) + 0.115}]
    }

    set a_fingers {}
    set b_fingers {}
    for {set k 0} {$k < $pair_nf} {incr k} {
        if {$k % 4 == 0 || $k % 4 == 3} {lappend a_fingers $k} else {lappend b_fingers $k}
    }

    # inp on the bottom contacts of the A fingers
    set abar [expr {$pair_pad - 0.34}]
    foreach k $a_fingers {
        set g [lindex $pg $k]
        rect li [expr {$g - $ph}] [expr {$abar - 0.085}] [expr {$g + $ph}] [expr {$pair_pad + 0.085}]
    }
    rect li [expr {$x_inp - 0.085}] [expr {$abar - 0.085}] \
        [expr {[lindex $pg [lindex $a_fingers end]] + $ph}] [expr {$abar + 0.085}]
    stack $x_inp $abar

    # inn on the top contacts of the B fingers
    set ptop [dict get $pair padtop]
    set bbar [expr {$ptop + 0.34}]
    foreach k $b_fingers {
        set g [lindex $pg $k]
        rect li [expr {$g - $ph}] [expr {$ptop - 0.085}] [expr {$g + $ph}] [expr {$bbar + 0.085}]
        if {$k % 4 == 1 && $k + 1 < $pair_nf} {
            rect li $g [expr {$ptop - 0.085}] [lindex $pg [expr {$k + 1}]] [expr {$ptop + 0.085}]
        }
    }
    rect li [expr {[lindex $pg [lindex $b_fingers 0]] - $ph}] [expr {$bbar - 0.085}] \
        [expr {$x_inn + 0.085}] [expr {$bbar + 0.085}]
    stack $x_inn $bbar

    # pair drains: sum between the B fingers, diode outside the A fingers
    set sum_via [expr {$bbar + 0.445}]
    set sums [phase $pair 2]
    strips $pair $sums [expr {$sum_via + 0.16}]
    foreach j $sums {via1 [lindex $pc $j] $sum_via}
    hwire m2 $sum_via [expr {[lindex $pc [lindex $sums 0]] - 0.16}] [expr {[lindex $pc [lindex $sums end]] + 0.16}] 0.32
    set x_sum [lindex $pc [lindex $sums 0]]

    set mirror_nf [expr {$xm3_nf + $xm4_nf}]
    set mirror_pitch [pitch $xm3_l $mirror_nf]
    set mirror_off [expr {[halfwidth $xm3_l $mirror_nf] + 0.27 + [halfwidth $xm3_l 1]}]
    set x_mirror [expr {$x_sum - (2 - $mirror_nf / 2.0) * $mirror_pitch}]
    set x_diode [expr {$x_mirror - $mirror_nf / 2.0 * $mirror_pitch}]
    set diode_y [expr {$sum_via + 0.55}]
    bar $pair [phase $pair 0] $diode_y
    hwire m1 $diode_y [expr {$x_diode - 0.16}] [expr {[lindex $pc 0] + 0.115}]
    via1 $x_diode $diode_y

    # feedback inverter NMOS: XM10 foot below XM9
    set x_pd_low [expr {$x_inn + 0.8}]
    set x15 [expr {$x_pd_low + 0.435 + [halfwidth $xm15_l $xm15_nf]}]
    set m15 [mos XM15 $nfet $xm15_w $xm15_l $xm15_nf $x15 [expr {$nrow + 0.4}]]
    set x_fb [expr {[dict get $m15 right] + 1.41 + [halfwidth $xm10_l $xm10_nf]}]
    set m10 [mos XM10 $nfet $xm10_w $xm10_l $xm10_nf $x_fb [expr {$nrow + 0.4}]]
    strips $m10 [even $m10] $vss_high
    set pdb_end [gatebar $m10 left 0.5]
    set x_pdb_low [lindex $pdb_end 0]
    set pdb_y [lindex $pdb_end 1]
    stack $x_pdb_low $pdb_y

    set foot_y [expr {[dict get $m10 padtop] + 0.475}]
    set m9 [mos XM9 $nfet_lvt $xm9_w $xm9_l $xm9_nf $x_fb [expr {$foot_y + 0.65}]]
    strips $m10 [odd $m10] [expr {$foot_y + 0.16}]
    bar $m9 [even $m9] $foot_y
    set feet {}
    foreach j [odd $m10] {lappend feet [lindex [dict get $m10 contacts] $j]}
    foreach j [even $m9] {lappend feet [lindex [dict get $m9 contacts] $j]}
    hwire m1 $foot_y [expr {[tcl::mathfunc::min {*}$feet] - 0.115}] [expr {[tcl::mathfunc::max {*}$feet] + 0.115}]
    set fb9 [expr {[dict get $m9 padtop] + 0.475}]
    bar $m9 [odd $m9] $fb9
    set x_fbout_low [lindex [dict get $m9 contacts] 1]
    via1 $x_fbout_low $fb9
    set sum9 [gatebar $m9 right 0.5]
    set x_sum_low [lindex $sum9 0]
    stack $x_sum_low [lindex $sum9 1]

    # pdb inverter NMOS
    strips $m15 [even $m15] $vss_high
    set pd15 [gatebar $m15 left [expr {[lindex [dict get $m15 contacts] 0] - 0.425 - $x_pd_low}]]
    stack $x_pd_low [lindex $pd15 1]
    strips $m15 [odd $m15] [expr {$pdb_y + 0.16}]
    hwire m1 $pdb_y [expr {[lindex [dict get $m15 contacts] 1] - 0.115}] $x_pdb_low

    # feedback resistor, turned to lie along the row
    set res_kind [string map {. p} [format %.2f $xr1_w]]
    set r [gencell sky130_fd_pr__res_high_po_$res_kind [list w $xr1_w l $xr1_l]]
    set res_half [expr {$xr1_l / 2.0 + 2.855}]

    # room for XM14 and XM11 between the mirror dummy and XM8
    set x_mirror_right [expr {$x_mirror + $mirror_off + [halfwidth $xm3_l 1]}]
    set x8 [expr {max($x_fb, $x_mirror_right + 3.77 + [halfwidth $xm8_l $xm8_nf] \
        + 2 * [halfwidth $xm11_l $xm11_nf] + 2 * [halfwidth $xm14_l $xm14_nf])}]
    set x_sum_high [expr {$x8 + [halfwidth $xm8_l $xm8_nf] + 0.78}]
    set x_res [expr {max($x_sum_high, $x_sum_low) + 1.9 + $res_half}]
    set y_res [expr {$nrow + 1.1}]
    box values 0 0 0 0
    getcell $r 90 child 0 0 parent ${x_res}um ${y_res}um
    identify XR1
    set rend [expr {$xr1_l / 2.0 + 1.0}]
    set rring [expr {$y_res - $xr1_w / 2.0 - 0.565}]
    rect m1 [expr {$x_res - $rend + 1.0}] $vss_high [expr {$x_res + $rend - 1.0}] [expr {$rring + 0.145}]
    rect mcon [expr {$x_res - $rend + 1.2}] [expr {$rring - 0.085}] [expr {$x_res + $rend - 1.2}] [expr {$rring + 0.085}]
    set x_sum_res [expr {$x_res - $rend}]
    set x_fbout_res [expr {$x_res + $rend}]
    via1 $x_sum_res $y_res
    via1 $x_fbout_res $y_res

    # restoring inverter NMOS
    set x13 [expr {$x_res + $res_half + 0.88 + [halfwidth $xm13_l $xm13_nf]}]
    set m13 [mos XM13 $nfet $xm13_w $xm13_l $xm13_nf $x13 $nrow]
    strips $m13 [even $m13] $vss_high
    set out_low [expr {[dict get $m13 padtop] + 0.375}]
    bar $m13 [odd $m13] $out_low
    set x_out [lindex [dict get $m13 contacts] 1]
    via1 $x_out $out_low
    set fb13 [gatebar $m13 left 0.1]
    stack {*}$fb13

    # tracks above the NMOS row, then the vdd band
    set n_top [expr {max($diode_y + 0.16, $fb9 + 0.16, [lindex $sum9 1] + 0.16, $out_low + 0.16, $pdb_y + 0.16, [lindex $fb13 1] + 0.16)}]
    set track_pd [expr {$n_top + 0.405}]
    set track_fbout [expr {$track_pd + 0.5}]
    set track_sum [expr {$track_pd + 1.0}]
    set track_pdb [expr {$track_pd + 1.5}]
    set vdd_band [list [expr {$track_pdb + 0.45}] [expr {$track_pdb + 0.45 + $band}]]
    set vdd_low [expr {[lindex $vdd_band 1] - 0.1}]
    set prow [expr {[lindex $vdd_band 1] + 0.6}]

    # mirror XM3/XM4 about a shared vdd source, dummies at both ends
    set mirror [mos XMIRROR $pfet_lvt [expr {$xm3_w + $xm4_w}] $xm3_l $mirror_nf $x_mirror $prow]
    set ml [mos XDUM3 $pfet_lvt [expr {double($xm3_w) / $xm3_nf}] $xm3_l 1 [expr {$x_mirror - $mirror_off}] $prow]
    set mr [mos XDUM4 $pfet_lvt [expr {double($xm3_w) / $xm3_nf}] $xm3_l 1 [expr {$x_mirror + $mirror_off}] $prow]
    foreach dummy [list $ml $mr] {
        dummycap $dummy
        strips $dummy {0 1} $vdd_low
    }
    strips $mirror [odd $mirror] $vdd_low
    set mtop [dict get $mirror padtop]
    set mph [dict get $mirror padhalf]
    rect li [expr {[lindex [dict get $mirror gates] 0] - $mph}] [expr {$mtop - 0.085}] \
        [expr {[lindex [dict get $mirror gates] end] + $mph}] [expr {$mtop + 0.085}]
    tie $mirror [phase $mirror 0]
    set mvia [expr {$prow + 0.25}]
    via1 $x_diode $mvia
    foreach j [phase $mirror 2] {via1 [lindex [dict get $mirror contacts] $j] $mvia}
    set msums [phase $mirror 2]
    hwire m2 $mvia [expr {[lindex [dict get $mirror contacts] [lindex $msums 0]] - 0.16}] \
        [expr {[lindex [dict get $mirror contacts] [lindex $msums end]] + 0.16}] 0.32
    vwire m2 $x_diode $diode_y $mvia
    vwire m2 $x_sum $sum_via $mvia
    via1 $x_sum $track_sum

    # vdd-well PMOS: feedback inverter, pdb pull-up and pdb inverter
    set m8 [mos XM8 $pfet_lvt $xm8_w $xm8_l $xm8_nf $x8 $prow]
    set x11 [expr {[dict get $m8 left] - 0.41 - [halfwidth $xm11_l $xm11_nf]}]
    set m11 [mos XM11 $pfet $xm11_w $xm11_l $xm11_nf $x11 $prow]
    set x_pdb_high [expr {[lindex [dict get $m11 contacts] 0] - 1.18}]
    set x14 [expr {$x_pdb_high - 0.435 - [halfwidth $xm14_l $xm14_nf]}]
    set m14 [mos XM14 $pfet $xm14_w $xm14_l $xm14_nf $x14 $prow]
    strips $m14 [even $m14] $vdd_low
    strips $m11 [even $m11] $vdd_low
    strips $m8 [even $m8] $vdd_low

    set x_pd_mid [expr {[lindex [dict get $m14 contacts] 0] - 0.78}]
    set pd14 [gatebar $m14 left [expr {[lindex [dict get $m14 contacts] 0] - 0.425 - $x_pd_mid}]]
    stack $x_pd_mid [lindex $pd14 1]

    set pdb11 [gatebar $m11 left [expr {[lindex [dict get $m11 contacts] 0] - 0.425 - $x_pdb_high}]]
    set pdb_high [lindex $pdb11 1]
    stack $x_pdb_high $pdb_high
    strips $m14 [odd $m14] [expr {$pdb_high + 0.16}]
    hwire m1 $pdb_high [expr {[lindex [dict get $m14 contacts] 1] - 0.115}] $x_pdb_high

    # the fbout drop crosses the pdb and sum tracks, so it keeps clear of their drops
    set fb_high [expr {max([dict get $m8 padtop], [dict get $m11 padtop]) + 0.53}]
    strips $m8 [odd $m8] [expr {$fb_high + 0.16}]
    strips $m11 [odd $m11] [expr {$fb_high + 0.16}]
    set avoid [list $x_pdb_low $x_pdb_high $x_sum_low $x_sum_high $x_sum $x_diode $x_pd_mid $x_fbout_low]
    set fb_strips {}
    foreach j [odd $m11] {lappend fb_strips [lindex [dict get $m11 contacts] $j]}
    foreach j [odd $m8] {lappend fb_strips [lindex [dict get $m8 contacts] $j]}
    set x_fbout_high {}
    foreach x $fb_strips {
        if {$x_fbout_high == {} && [clear $x $avoid] == $x} {set x_fbout_high $x}
    }
    if {$x_fbout_high == {}} {set x_fbout_high [clear [lindex $fb_strips 0] $avoid]}
    hwire m1 $fb_high [expr {min($x_fbout_high - 0.16, [lindex $fb_strips 0] - 0.115)}] \
        [expr {[lindex $fb_strips end] + 0.115}]
    via1 $x_fbout_high $fb_high

    set sum8 [gatebar $m8 right 0.5]
    stack $x_sum_high [lindex $sum8 1]

    # restoring inverter PMOS and its power-down header
    set vrow [expr {$prow + 0.4}]
    set m12 [mos XM12 $pfet_lvt $xm12_w $xm12_l $xm12_nf $x_out $vrow]
    set x16 [expr {[dict get $m12 left] - 0.49 - [halfwidth $xm16_l $xm16_nf]}]
    set m16 [mos XM16 $pfet $xm16_w $xm16_l $xm16_nf $x16 $vrow]
    strips $m16 [even $m16] $vdd_low

    set out_high [expr {$vrow - 0.45}]
    bar $m12 [even $m12] $out_high
    via1 $x_out $out_high

    set head_y [expr {max([dict get $m12 padtop], [dict get $m16 padtop]) + 0.53}]
    strips $m12 [odd $m12] [expr {$head_y + 0.16}]
    strips $m16 [odd $m16] [expr {$head_y + 0.16}]
    hwire m1 $head_y [expr {[lindex [dict get $m16 contacts] 1] - 0.115}] \
        [expr {[lindex [dict get $m12 contacts] [lindex [odd $m12] end]] + 0.115}]

    set c16 [expr {[lindex [dict get $m16 contacts] 0] - 0.425}]
    set x_pd_high [clear [expr {$c16 - 0.6}] [list $x_fbout_res $x_sum_res [lindex $fb13 0]]]
    set pd16 [gatebar $m16 left [expr {$c16 - $x_pd_high}] bottom]
    stack {*}$pd16
    set fb12 [gatebar $m12 right 0.6]
    stack {*}$fb12
    set x_fbout_drv [lindex $fb12 0]

    set well_top [expr {max([dict get $m12 top], [dict get $m16 top]) + 0.6}]
    set height [expr {max($head_y + 0.16, $fb_high + 0.16, $well_top) + 0.4}]
    set width [expr {$x_fbout_drv + 0.775}]
    if {$width > 58.0} {
        puts stderr "cml2cmos: $width um wide, more than the 58 um a lane allows"
    }

    # track drops, each ending on a via at its own track
    foreach {x y1 y2} [list \
            $x_pd $track_pd {} \
            $x_pd_low $track_pd [lindex $pd15 1] \
            $x_pd_mid $track_pd [lindex $pd14 1] \
            $x_pd_high $track_pd [lindex $pd16 1] \
            $x_fbout_low $track_fbout $fb9 \
            $x_fbout_high $track_fbout $fb_high \
            $x_fbout_res $track_fbout $y_res \
            [lindex $fb13 0] $track_fbout [lindex $fb13 1] \
            $x_fbout_drv $track_fbout [lindex $fb12 1] \
            $x_sum_low $track_sum [lindex $sum9 1] \
            $x_sum_high $track_sum [lindex $sum8 1] \
            $x_sum_res $track_sum $y_res \
            $x_pdb_low $track_pdb $pdb_y \
            $x_pdb_high $track_pdb $pdb_high] {
        if {$y2 != {}} {vwire m2 $x $y1 $y2}
        via1 $x $y1
    }
    hwire m1 $track_pd [expr {$x_pd - 0.16}] [expr {$x_pd_high + 0.16}]
    hwire m1 $track_fbout [expr {min($x_fbout_high, $x_fbout_low) - 0.16}] [expr {$x_fbout_drv + 0.16}]
    hwire m1 $track_sum [expr {$x_sum - 0.16}] [expr {$x_sum_res + 0.16}]
    hwire m1 $track_pdb [expr {min($x_pdb_high, $x_pdb_low) - 0.16}] [expr {max($x_pdb_high, $x_pdb_low) + 0.16}]

    # one n-well on vdd under every PMOS, tapped along the vdd band
    set well_left [expr {[dict get $ml left] - 0.5}]
    set well_right [expr {[dict get $m12 right] + 0.5}]
    set well_top [expr {max($well_top, [dict get $m8 top] + 0.6, [dict get $mirror top] + 0.6, \
        [dict get $m14 top] + 0.6, [dict get $m11 top] + 0.6)}]
    set well_bottom [expr {[lindex $vdd_band 0] + 0.4}]
    rect nwell $well_left $well_bottom $well_right $well_top
    tap n [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] [expr {$well_bottom + 0.6}]

    tap p 0.5 [expr {$width - 0.5}] [expr {$edge + $band / 2.0}]

    # supply bands
    rect m1 0 $edge $width [expr {$edge + $band}]
    rect m1 0 [lindex $vdd_band 0] $width [lindex $vdd_band 1]

    # signal ports on met2
    vwire m2 $x_pd 0 $track_pd 0.5
    vwire m2 $x_ibias 0 $tail_y 0.5
    vwire m2 $x_inp 0 $abar 0.5
    vwire m2 $x_inn 0 $bbar 0.5
    vwire m2 $x_out $out_low $height
    vwire m2 $x_out [expr {$height - 1.0}] $height 0.5

    pin inp m2 [expr {$x_inp - 0.25}] 0 [expr {$x_inp + 0.25}] 0.5 1
    pin inn m2 [expr {$x_inn - 0.25}] 0 [expr {$x_inn + 0.25}] 0.5 2
    pin out m2 [expr {$x_out - 0.25}] [expr {$height - 0.5}] [expr {$x_out + 0.25}] $height 3
    pin ibias m2 [expr {$x_ibias - 0.25}] 0 [expr {$x_ibias + 0.25}] 0.5 4
    pin pd m2 [expr {$x_pd - 0.25}] 0 [expr {$x_pd + 0.25}] 0.5 5
    pin vdd m1 0 [lindex $vdd_band 0] $width [lindex $vdd_band 1] 6
    pin vss m1 0 $edge $width [expr {$edge + $band}] 7

    select clear
    box values 0 0 0 0
    return cml2cmos
}

# device sizes as total width (um), fingers and length (um)
array set ::segdrv_msb {
    XMP1 {12.8 8 0.18}
    XMN1 {5.92 8 0.15}
    XMP2 {17.04 8 0.18}
    XMN2 {9.2 8 0.15}
    XMP3 {51.2 16 0.18}
    XMN3 {14 8 0.15}
    XMP4 {90 24 0.18}
    XMN4 {31.52 16 0.15}
}

array set ::segdrv_lsb {
    XMP1 {9.6 6 0.18}
    XMN1 {4.44 6 0.15}
    XMP2 {10.65 5 0.18}
    XMN2 {5.75 5 0.15}
    XMP3 {32 10 0.18}
    XMN3 {8.75 5 0.15}
    XMP4 {56.25 15 0.18}
    XMN4 {19.7 10 0.15}
    XMPD {0.88 1 0.18}
    XMND {0.42 1 0.15}
}

# floorplan (um)
array set ::segdrv_plan {
    width      58.0
    center     29.0
    band       2.0
    vss_spine  {14.0 16.0}
    vdd_spine  {42.0 44.0}
    vdrv_line  {45.0 46.0}
    gap        1.0
    source_bus 1.0
    drain_bus  {0.6 0.6 1.0}
    out_bus    2.0
    in_width   0.6
    s1_line    0.3
    s3_line    0.5
}

namespace eval segdrv {}

proc segdrv::u {x} {
    return [expr {int(round($x / 0.005))}]
}

proc segdrv::rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# li to met1 contact
proc segdrv::mcon {x1 y1 x2 y2} {
    rect locali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect viali $x1 $y1 $x2 $y2
}

proc segdrv::via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
}

proc segdrv::via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal3 [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect via2 $x1 $y1 $x2 $y2
}

# tap strip up to met1
proc segdrv::tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set cont nsubdiffcont
    } else {
        set diff psubdiff
        set cont psubdiffcont
    }
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc segdrv::label_port {name layer index x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $index
}

# kit transistor centred on x, y
# the generator picks the finger pitch, so the columns are worked out from the instance box
proc segdrv::device {name type w nf l x y {flavour ""}} {
    set kind sky130_fd_pr__${type}_01v8[expr {$flavour eq "" ? "" : "_$flavour"}]
    set p [sky130::${kind}_defaults]
    set p [dict merge $p [dict create w $w l $l nf $nf guard 0 viagate 0]]
    set cell [magic::gencell_makecell sky130::$kind {*}$p]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear

    # pfet instances carry their own n-well, 0.18 um outside the diffusion
    set edge [expr {($x2 - $x1) * 0.005 / 2.0}]
    if {$type eq "pfet"} {
        set edge [expr {$edge - 0.18}]
        set pad {0.235 0.405}
    } else {
        set pad {0.19 0.36}
    }
    set pitch [expr {(2.0 * $edge - 0.29) / $nf}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$x - $edge + 0.145 + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x - $edge + 0.145 + ($i + 0.5) * $pitch}]
    }
    set half [expr {$w / 2.0}]
    return [dict create type $type x $x y $y w $w nf $nf \
        left [expr {$x - $edge}] right [expr {$x + $edge}] \
        columns $columns gates $gates \
        top [expr {$y + $half}] bottom [expr {$y - $half}] \
        bar_top [list [expr {$y + $half + [lindex $pad 0]}] [expr {$y + $half + [lindex $pad 1] + 0.1}]] \
        bar_bottom [list [expr {$y - $half - [lindex $pad 1] - 0.1}] [expr {$y - $half - [lindex $pad 0]}]] \
        well_top [expr {$y + $half + 0.5}]]
}

# diffusion width as drawn
proc segdrv::width_of {nf l} {
    if {$nf == 1} {
        return [expr {$l + 0.58}]
    }
    return [expr {$nf * max(0.48, $l + 0.3) + 0.29}]
}

# li gate bars above and below the fingers
proc segdrv::gate_bars {dev x1 x2} {
    set gates [dict get $dev gates]
    set gx1 [expr {min([lindex $gates 0] - 0.165, $x1)}]
    set gx2 [expr {max([lindex $gates end] + 0.165, $x2)}]
    foreach side {bar_top bar_bottom} {
        lassign [dict get $dev $side] y1 y2
        rect locali $gx1 $y1 $gx2 $y2
    }
}

# li joiner between the gate bars
proc segdrv::joiner {dev side {width 0.4}} {
    set y1 [lindex [dict get $dev bar_bottom] 0]
    set y2 [lindex [dict get $dev bar_top] 1]
    if {$side eq "right"} {
        set x1 [expr {[dict get $dev right] + 0.13}]
        set x2 [expr {$x1 + $width}]
    } else {
        set x2 [expr {[dict get $dev left] - 0.13}]
        set x1 [expr {$x2 - $width}]
    }
    rect locali $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}

# column straps on met1
proc segdrv::columns {dev which target} {
    set i 0
    foreach c [dict get $dev columns] {
        if {$which eq "all" || ($which eq "even" && $i % 2 == 0) || ($which eq "odd" && $i % 2 == 1)} {
            if {$target > [dict get $dev y]} {
                set y0 [dict get $dev top]
            } else {
                set y0 [dict get $dev bottom]
            }
            rect metal1 [expr {$c - 0.115}] [expr {min($y0, $target)}] [expr {$c + 0.115}] [expr {max($y0, $target)}]
        }
        incr i
    }
}

proc segdrv::column_span {dev which} {
    set i 0
    set xs {}
    foreach c [dict get $dev columns] {
        if {$which eq "all" || ($which eq "even" && $i % 2 == 0) || ($which eq "odd" && $i % 2 == 1)} {
            lappend xs $c
        }
        incr i
    }
    return [list [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]]
}

proc segdrv::size {sizes name} {
    upvar #0 $sizes s
    lassign $s($name) total nf l flavour
    # a per-finger width on the 0.01 um grid keeps the generator's centred diffusion on grid
    set w [format %.2f [expr {round(double($total) / $nf / 0.01) * 0.01}]]
    return [list $w $nf $l $flavour]
}

proc segdrv::draw {cell sizes plan_array} {
    upvar #0 $sizes s
    upvar #0 $plan_array plan
    set width $plan(width)
    set xc $plan(center)
    set band $plan(band)
    set gap $plan(gap)
    set source_bus $plan(source_bus)
    lassign $plan(vss_spine) vss_x1 vss_x2
    lassign $plan(vdd_spine) vdd_x1 vdd_x2
    lassign $plan(vdrv_line) vdrv_x1 vdrv_x2
    set dummy [info exists s(XMPD)]

    cellname create $cell
    load $cell
    snap internal
    units internal
    box values 0 0 0 0

    # taper rows from the bottom
    set bus_y1 [expr {$band + 0.4}]
    set prev_drain_top {}
    set prev_pwell_top {}
    set stages {}
    for {set k 1} {$k <= 3} {incr k} {
        lassign [size $sizes XMN$k] wn nfn ln
        lassign [size $sizes XMP$k] wp nfp lp
        set hmax [expr {max($wn, $wp) / 2.0}]
        set drain_bus [lindex $plan(drain_bus) [expr {$k - 1}]]

        if {$k == 1} {
            set y [expr {$bus_y1 + $source_bus + 0.2 + $hmax}]
        } else {
            set y [expr {$prev_drain_top + 0.4 + $source_bus + 0.2 + $hmax}]
            # the stage-3 well is on vdrv and stage 2's on vdd, so 1.4 um clears the 1.27 um n-well spacing
            if {$k == 3} {
                set y_well [expr {$prev_pwell_top + 1.4 + $wp / 2.0 + 0.2 + $source_bus + 0.13}]
                set y [expr {max($y, $y_well)}]
            }
        }

        set n [device XMN$k nfet $wn $nfn $ln \
            [expr {$xc - $gap - [width_of $nfn $ln] / 2.0}] $y]
        set p [device XMP$k pfet $wp $nfp $lp \
            [expr {$xc + $gap + [width_of $nfp $lp] / 2.0}] $y]

        # gates, joined in the middle where the previous stage lands
        lassign [joiner $n right] n_join1 n_join2
        lassign [joiner $p left] p_join1 p_join2
        gate_bars $n [dict get $n left] $n_join2
        gate_bars $p $p_join1 [dict get $p right]
        rect locali $n_join1 [expr {$y - 0.2}] $p_join2 [expr {$y + 0.2}]
        mcon [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        if {$k == 1} {
            set stub_y1 [expr {$y - 1.0}]
        } else {
            set stub_y1 [expr {$prev_drain_top - 0.1}]
        }
        rect metal1 [expr {$xc - 0.25}] $stub_y1 [expr {$xc + 0.25}] [expr {$y + 0.2}]

        # sources down, drains up
        set drain_y1 [expr {$y + $hmax + 0.2}]
        set drain_y2 [expr {$drain_y1 + $drain_bus}]
        columns $n odd $drain_y1
        columns $p odd $drain_y1
        foreach dev [list $n $p] {
            columns $dev even [expr {[dict get $dev bottom] - 0.2}]
        }
        set n_bus_y2 [expr {[dict get $n bottom] - 0.2}]
        set n_bus_y1 [expr {$n_bus_y2 - $source_bus}]
        set p_bus_y2 [expr {[dict get $p bottom] - 0.2}]
        set p_bus_y1 [expr {$p_bus_y2 - $source_bus}]

        # input dummy gates beside stage 1
        set n_left [dict get $n left]
        set p_right [dict get $p right]
        if {$k == 1 && $dummy} {
            lassign [size $sizes XMND] wd nfd ld
            lassign [joiner $n left] dummy_join1 dummy_join2
            set nd [device XMND nfet $wd $nfd $ld \
                [expr {$dummy_join1 - 0.13 - [width_of $nfd $ld] / 2.0}] $y]
            gate_bars $n $dummy_join1 [dict get $n right]
            gate_bars $nd [dict get $nd left] $dummy_join2
            columns $nd even $n_bus_y2
            set n_left [dict get $nd left]

            lassign [size $sizes XMPD] wd nfd ld
            lassign [joiner $p right] dummy_join1 dummy_join2
            set pd [device XMPD pfet $wd $nfd $ld \
                [expr {$dummy_join2 + 0.13 + [width_of $nfd $ld] / 2.0}] $y]
            gate_bars $p [dict get $p left] $dummy_join2
            gate_bars $pd $dummy_join1 [dict get $pd right]
            columns $pd even $p_bus_y2
            set p_right [dict get $pd right]

            # dummy output joined on met2 across stage 1 and left open
            set dummy_y [expr {$drain_y1 + $drain_bus / 2.0}]
            set dummy_xs {}
            foreach dev [list $nd $pd] {
                columns $dev odd [expr {$dummy_y + 0.19}]
                set xs [dict get $dev columns]
                for {set i 1} {$i < [llength $xs]} {incr i 2} {
                    set x [lindex $xs $i]
                    via1 [expr {$x - 0.13}] [expr {$dummy_y - 0.13}] [expr {$x + 0.13}] [expr {$dummy_y + 0.13}]
                    lappend dummy_xs $x
                }
            }
            rect metal2 [expr {[lindex $dummy_xs 0] - 0.19}] [expr {$dummy_y - 0.19}] \
                [expr {[lindex $dummy_xs end] + 0.19}] [expr {$dummy_y + 0.19}]
        }

        # source buses out to the spines, tapped underneath
        rect metal1 $vss_x1 $n_bus_y1 [lindex [column_span $n even] 1] $n_bus_y2
        tap p $n_left [expr {$n_bus_y1 + 0.05}] [dict get $n right] [expr {$n_bus_y1 + 0.46}]
        if {$k < 3} {
            rect metal1 [lindex [column_span $p even] 0] $p_bus_y1 $vdd_x2 $p_bus_y2
        } else {
            # stage 3 runs on vdrv: its bus stops short of the vdd spine and crosses it on met2
            set bus_x2 [expr {[lindex [column_span $p even] 1] + 0.6}]
            rect metal1 [lindex [column_span $p even] 0] $p_bus_y1 $bus_x2 $p_bus_y2
            via1 [expr {$bus_x2 - 0.5}] [expr {$p_bus_y1 + 0.17}] [expr {$bus_x2 - 0.12}] [expr {$p_bus_y2 - 0.17}]
            rect metal2 [expr {$bus_x2 - 0.56}] $p_bus_y1 $vdrv_x2 $p_bus_y2
            set vdrv_line_y1 $p_bus_y1
        }
        tap n [dict get $p left] [expr {$p_bus_y1 + 0.05}] $p_right [expr {$p_bus_y1 + 0.46}]
        # the stage-2 well reaches down into stage 1's, which shares its vdd
        if {$k == 2} {
            set well_bottom [expr {$prev_pwell_top - 0.2}]
        } else {
            set well_bottom [expr {$p_bus_y1 - 0.13}]
        }
        rect nwell [expr {[dict get $p left] - 0.18}] $well_bottom [expr {$p_right + 0.18}] [dict get $p well_top]
        set pwell_top [dict get $p well_top]

        # stage output
        set drain_x1 [lindex [column_span $n odd] 0]
        set drain_x2 [lindex [column_span $p odd] 1]
        lappend stages [dict create n $n p $p y $y drain [list $drain_x1 $drain_y1 $drain_x2 $drain_y2]]
        set prev_drain_top $drain_y2
        set prev_pwell_top $pwell_top
        if {$k == 1} {
            set y_first $y
        }
    }

    # supply bands below the final inverter
    set vdd_y1 [expr {$prev_drain_top + 0.5}]
    set vdd_y2 [expr {$vdd_y1 + $band}]
    set vssf_y1 [expr {$vdd_y2 + 0.6}]
    set vssf_y2 [expr {$vssf_y1 + $band}]

    # final inverter, each device split in two halves about the centre
    lassign [size $sizes XMN4] wn nfn ln fn
    lassign [size $sizes XMP4] wp nfp lp fp
    set n_y [expr {$vssf_y2 + 0.2 + $wn / 2.0}]
    set out_y1 [expr {$n_y + $wn / 2.0 + 0.2}]
    set out_y2 [expr {$out_y1 + $plan(out_bus)}]
    set p_y [expr {$out_y2 + 0.2 + $wp / 2.0}]
    set vdrv_y1 [expr {$p_y + $wp / 2.0 + 0.2}]
    set vdrv_y2 [expr {$vdrv_y1 + $band}]
    set height $vdrv_y2

    set halves {}
    foreach {type w nf l flavour row_y prefix} [list nfet $wn $nfn $ln $fn $n_y XMN4 pfet $wp $nfp $lp $fp $p_y XMP4] {
        set nf_left [expr {($nf + 1) / 2}]
        set nf_right [expr {$nf - $nf_left}]
        set left [device ${prefix}A $type $w $nf_left $l \
            [expr {$xc - $gap - [width_of $nf_left $l] / 2.0}] $row_y $flavour]
        set right [device ${prefix}B $type $w $nf_right $l \
            [expr {$xc + $gap + [width_of $nf_right $l] / 2.0}] $row_y $flavour]
        lappend halves $left $right
    }
    lassign $halves n4a n4b p4a p4b

    # gate feed through the centre gap and the pmos ends
    set gap_x1 [expr {$xc - $gap + 0.13}]
    set gap_x2 [expr {$xc + $gap - 0.13}]
    foreach {a b} [list $n4a $n4b $p4a $p4b] {
        gate_bars $a [dict get $a left] $gap_x2
        gate_bars $b $gap_x1 [dict get $b right]
    }
    rect locali $gap_x1 [lindex [dict get $n4a bar_bottom] 0] $gap_x2 [lindex [dict get $p4a bar_top] 1]
    lassign [joiner $p4a left 0.8] left_join1 left_join2
    lassign [joiner $p4b right 0.8] right_join1 right_join2
    gate_bars $p4a $left_join1 $gap_x2
    gate_bars $p4b $gap_x1 $right_join2
    set feeds [list [list $left_join1 [expr {$left_join2 - 0.17}]] \
        [list [expr {$xc - 0.3}] [expr {$xc + 0.3}]] \
        [list [expr {$right_join1 + 0.17}] $right_join2]]
    set feed_rows [list $p_y $n_y $p_y]

    # final rails and output
    foreach dev [list $n4a $n4b] {
        columns $dev even $vssf_y2
        columns $dev odd $out_y1
    }
    foreach dev [list $p4a $p4b] {
        columns $dev even $vdrv_y1
        columns $dev odd $out_y2
    }
    set out_x1 [dict get $p4a left]
    set out_x2 [dict get $p4b right]
    rect metal1 $out_x1 $out_y1 $out_x2 $out_y2
    rect metal2 $out_x1 $out_y1 $out_x2 $height
    rect via1 [expr {$out_x1 + 0.06}] [expr {$out_y1 + 0.06}] [expr {$out_x2 - 0.06}] [expr {$out_y2 - 0.06}]

    # stage 3 drives the final gates from both ends and the middle
    lassign [dict get [lindex $stages 2] drain] drain_x1 drain_y1 drain_x2 drain_y2
    set drain_x1 [expr {min($drain_x1, [lindex $feeds 0 0] - 0.06)}]
    set drain_x2 [expr {max($drain_x2, [lindex $feeds 2 1] + 0.06)}]
    lset stages 2 [dict replace [lindex $stages 2] drain [list $drain_x1 $drain_y1 $drain_x2 $drain_y2]]
    foreach feed $feeds landing_y $feed_rows {
        lassign $feed feed_x1 feed_x2
        rect metal2 $feed_x1 [expr {$drain_y1 + 0.05}] $feed_x2 [expr {$landing_y + 0.5}]
        via1 [expr {$feed_x1 + 0.06}] [expr {$drain_y1 + 0.11}] [expr {$feed_x2 - 0.06}] [expr {$drain_y2 - 0.11}]
        rect metal1 $feed_x1 [expr {$landing_y - 0.5}] $feed_x2 [expr {$landing_y + 0.5}]
        via1 [expr {$feed_x1 + 0.06}] [expr {$landing_y + 0.06}] [expr {$feed_x2 - 0.06}] [expr {$landing_y + 0.44}]
        mcon [expr {$feed_x1 + 0.06}] [expr {$landing_y - 0.44}] [expr {$feed_x2 - 0.06}] [expr {$landing_y - 0.06}]
    }

    # stage drain buses
    foreach stage $stages {
        rect metal1 {*}[dict get $stage drain]
    }

    # stage-1 and stage-3 nodes out to the right edge on met3, stage 1 from the stage-2 gate stub
    set s1_y [expr {[lindex [dict get [lindex $stages 0] drain] 3] + 0.4 + $source_bus / 2.0}]
    via1 [expr {$xc - 0.13}] [expr {$s1_y - 0.13}] [expr {$xc + 0.13}] [expr {$s1_y + 0.13}]
    via2 [expr {$xc - 0.15}] [expr {$s1_y - 0.15}] [expr {$xc + 0.15}] [expr {$s1_y + 0.15}]
    set s1_half [expr {$plan(s1_line) / 2.0}]
    set s3_half [expr {$plan(s3_line) / 2.0}]
    rect metal3 [expr {$xc - 0.22}] [expr {$s1_y - $s1_half}] $width [expr {$s1_y + $s1_half}]
    lassign [lindex $feeds 2] feed_x1 feed_x2
    set feed_x [expr {($feed_x1 + $feed_x2) / 2.0}]
    set s3_y [expr {($drain_y1 + $drain_y2) / 2.0}]
    via2 [expr {$feed_x - 0.15}] [expr {$s3_y - 0.3}] [expr {$feed_x + 0.15}] [expr {$s3_y + 0.3}]
    rect metal3 [expr {$feed_x - 0.22}] [expr {$s3_y - $s3_half}] $width [expr {$s3_y + $s3_half}]

    # bands, spines and taps
    rect metal1 0 0 $width $band
    tap p 0.5 0.5 [expr {$width - 0.5}] 1.5
    rect metal1 0 $vdd_y1 $width $vdd_y2
    rect metal1 0 $vssf_y1 $width $vssf_y2
    tap p 0.5 [expr {$vssf_y1 + 0.3}] [expr {$width - 0.5}] [expr {$vssf_y2 - 0.7}]
    rect metal1 0 $vdrv_y1 $width $vdrv_y2
    set ntap_x1 [expr {$out_x1 - 0.5}]
    set ntap_x2 [expr {$out_x2 + 0.5}]
    tap n $ntap_x1 [expr {$vdrv_y1 + 0.8}] $ntap_x2 [expr {$vdrv_y1 + 1.6}]
    rect nwell [expr {$ntap_x1 - 0.3}] [expr {[dict get $p4a bottom] - 0.5}] \
        [expr {$ntap_x2 + 0.3}] $vdrv_y2

    rect metal1 $vss_x1 0 $vss_x2 [expr {$vdd_y1 - 0.4}]
    rect metal2 $vss_x1 [expr {$vdd_y1 - 1.4}] $vss_x2 $vssf_y2
    via1 [expr {$vss_x1 + 0.1}] [expr {$vdd_y1 - 1.3}] [expr {$vss_x2 - 0.1}] [expr {$vdd_y1 - 0.5}]
    via1 [expr {$vss_x1 + 0.1}] [expr {$vssf_y1 + 0.1}] [expr {$vss_x2 - 0.1}] [expr {$vssf_y2 - 0.1}]

    set p1_bus_y1 [expr {[dict get [lindex $stages 0] p bottom] - 0.2 - $source_bus}]
    rect metal1 $vdd_x1 $p1_bus_y1 $vdd_x2 $vdd_y2

    rect metal2 $vdrv_x1 $vdrv_line_y1 $vdrv_x2 [expr {$vdrv_y2 - 0.4}]
    via1 [expr {$vdrv_x1 + 0.1}] [expr {$vdrv_y1 + 0.3}] [expr {$vdrv_x2 - 0.1}] [expr {$vdrv_y2 - 0.4}]

    # input from the bottom edge
    set half_in [expr {$plan(in_width) / 2.0}]
    rect metal2 [expr {$xc - $half_in}] 0 [expr {$xc + $half_in}] [expr {$y_first - 0.45}]
    via1 [expr {$xc - 0.13}] [expr {$y_first - 0.85}] [expr {$xc + 0.13}] [expr {$y_first - 0.59}]

    # ports
    label_port in metal2 1 [expr {$xc - $half_in}] 0 [expr {$xc + $half_in}] 0.5
    label_port out metal2 2 $out_x1 [expr {$height - 0.5}] $out_x2 $height
    label_port stage1 metal3 3 [expr {$width - 0.5}] [expr {$s1_y - $s1_half}] $width [expr {$s1_y + $s1_half}]
    label_port stage3 metal3 4 [expr {$width - 0.5}] [expr {$s3_y - $s3_half}] $width [expr {$s3_y + $s3_half}]
    label_port vdd metal1 5 0 $vdd_y1 $width $vdd_y2
    label_port vdrv metal1 6 0 $vdrv_y1 $width $vdrv_y2
    label_port vss metal1 7 0 0 $width $band
    box values [u 0] [u $vssf_y1] [u $width] [u $vssf_y2]
    label vss c metal1

    select top cell
    puts "$cell: [format %.3f $width] x [format %.3f $height] um"
    puts "$cell: in x [format %.2f [expr {$xc - $half_in}]]..[format %.2f [expr {$xc + $half_in}]], out x [format %.2f $out_x1]..[format %.2f $out_x2]"
    puts "$cell: stage1 y [format %.2f $s1_y], stage3 y [format %.2f $s3_y]"
    puts "$cell: vss [format %.2f 0]..[format %.2f $band], vdd [format %.2f $vdd_y1]..[format %.2f $vdd_y2], vss [format %.2f $vssf_y1]..[format %.2f $vssf_y2], vdrv [format %.2f $vdrv_y1]..[format %.2f $vdrv_y2]"
}

proc draw_segdrv_msb {} {
    segdrv::draw segdrv_msb segdrv_msb segdrv_plan
}

proc draw_segdrv_lsb {} {
    segdrv::draw segdrv_lsb segdrv_lsb segdrv_plan
}

# device sizes as total width (um), fingers and length (um)
array set ::coupling_msb {
    XMPE1 {0.8 1 0.15}
    XMPE2 {0.8 1 0.15}
    XMNE1 {0.8 1 0.15}
    XMNE2 {0.8 1 0.15}
    XMPN1 {1.6 1 0.15}
    XMPN2 {1.6 1 0.15}
    XMNN1 {0.8 1 0.15}
    XMNN2 {0.8 1 0.15}
    XMPH  {256 64 0.15}
    XMPA  {64 16 0.18}
    XMPB  {64 16 0.18}
    XMNA  {25.28 8 0.15}
    XMNB  {25.28 8 0.15}
    XMNF  {202 40 0.15}
}

array set ::coupling_lsb {
    XMPE1 {0.5 1 0.15}
    XMPE2 {0.5 1 0.15}
    XMNE1 {0.5 1 0.15}
    XMNE2 {0.5 1 0.15}
    XMPN1 {1.0 1 0.15}
    XMPN2 {1.0 1 0.15}
    XMNN1 {0.5 1 0.15}
    XMNN2 {0.5 1 0.15}
    XMPH  {160 40 0.15}
    XMPA  {40 10 0.18}
    XMPB  {40 10 0.18}
    XMNA  {15.8 5 0.15}
    XMNB  {15.8 5 0.15}
    XMNF  {126.25 25 0.15}
}

namespace eval coupling {
    variable gap 1.0
    variable bus 1.0
    # stage-1 drops sit this far either side of the centre line
    variable input_offset 4.0
}

# two devices about the centre line, the b device the mirror image of the a device
proc coupling::pair {names type w nf_left nf_right l xc y} {
    variable gap
    lassign $names left right
    set a [segdrv::device $left $type $w $nf_left $l [expr {$xc - $gap - [segdrv::width_of $nf_left $l] / 2.0}] $y]
    set b [segdrv::device $right $type $w $nf_right $l [expr {$xc + $gap + [segdrv::width_of $nf_right $l] / 2.0}] $y]
    lassign [segdrv::joiner $a right] a1 a2
    lassign [segdrv::joiner $b left] b1 b2
    segdrv::gate_bars $a [dict get $a left] $a2
    segdrv::gate_bars $b $b1 [dict get $b right]
    dict set a joiner [list $a1 $a2]
    dict set b joiner [list $b1 $b2]
    return [list $a $b]
}

# source columns of the b device: its mirror image puts them on odd columns when nf is odd
proc coupling::source_of {dev mirrored} {
    if {$mirrored && [dict get $dev nf] % 2} {return odd}
    return even
}

proc coupling::drain_of {dev mirrored} {
    return [expr {[source_of $dev $mirrored] eq "even" ? "odd" : "even"}]
}

# single-finger logic device, placed by its top edge
proc coupling::single {name type sizes x top} {
    lassign [segdrv::size $sizes $name] w nf l
    return [segdrv::device $name $type $w $nf $l $x [expr {$top - $w / 2.0}]]
}

proc coupling::column {dev index} {
    return [lindex [dict get $dev columns] $index]
}

# met1 column of one contact up or down to y
proc coupling::riser {dev index y} {
    set x [column $dev $index]
    if {$y > [dict get $dev y]} {
        segdrv::rect metal1 [expr {$x - 0.115}] [dict get $dev top] [expr {$x + 0.115}] $y
    } else {
        segdrv::rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dict get $dev bottom]
    }
}

proc coupling::via {x y} {
    segdrv::via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc coupling::contact {x y} {
    segdrv::mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# levels, in the cell's own um from the bottom of the converter row: the converter's
# vdd band (cv_vdd), the driver's vss and vdrv bands (drv_vss, drv_vdrv), and the
# heights of the driver's stage1 and stage3 ports
proc coupling::draw {cell sizes levels} {
    variable gap
    variable bus
    variable input_offset
    upvar #0 $sizes s
    foreach {a b} {XMPE1 XMPE2 XMNE1 XMNE2 XMPN1 XMPN2 XMNN1 XMNN2 XMPA XMPB XMNA XMNB} {
        if {$s($a) ne $s($b)} {
            error "$cell: $a and $b must be of one size"
        }
    }
    lassign [dict get $levels cv_vdd] cv_vdd1 cv_vdd2
    lassign [dict get $levels drv_vss] vss1 vss2
    lassign [dict get $levels drv_vdrv] vdrv1 vdrv2
    set s1 [dict get $levels stage1]
    set s3 [dict get $levels stage3]
    set s1_half [expr {$::segdrv_plan(s1_line) / 2.0}]
    set s3_half [expr {$::segdrv_plan(s3_line) / 2.0}]

    lassign [segdrv::size $sizes XMPH] wh nfh lh
    set nfh_left [expr {($nfh + 1) / 2}]
    set width [expr {2 * ($gap + [segdrv::width_of $nfh_left $lh] + 1.0)}]
    set xc [expr {$width / 2.0}]
    set x_a [expr {$xc - $input_offset}]
    set x_b [expr {$xc + $input_offset}]
    set x_enable [expr {$xc - 0.55}]
    set x_disable $xc

    cellname create $cell
    load $cell
    snap internal
    units internal
    box values 0 0 0 0

    # footer on the driver's vss band, its halves joined in the middle where enable lands
    lassign [segdrv::size $sizes XMNF] wf nff lf
    set f_y [expr {$vss2 + 0.6 + $wf / 2.0}]
    set nff_left [expr {($nff + 1) / 2}]
    lassign [pair {XMNFA XMNFB} nfet $wf $nff_left [expr {$nff - $nff_left}] $lf $xc $f_y] fa fb
    segdrv::rect locali [lindex [dict get $fa joiner] 0] [expr {$f_y - 0.2}] \
        [lindex [dict get $fb joiner] 1] [expr {$f_y + 0.2}]
    set foot_y1 [expr {[dict get $fa top] + 0.2}]
    set foot_y2 [expr {$foot_y1 + $bus}]
    foreach dev [list $fa $fb] {
        segdrv::columns $dev even [expr {$vss2 - 0.2}]
        segdrv::columns $dev odd $foot_y1
    }

    # cross-coupled nmos on the footer
    lassign [segdrv::size $sizes XMNA] wn nfn ln
    set n_y [expr {$foot_y2 + 0.2 + $wn / 2.0}]
    lassign [pair {XMNA XMNB} nfet $wn $nfn $nfn $ln $xc $n_y] na nb
    set n_drain_y1 [expr {[dict get $na top] + 0.2}]
    set n_drain_y2 [expr {$n_drain_y1 + $bus}]
    foreach dev [list $na $nb] mirrored {0 1} {
        segdrv::columns $dev [source_of $dev $mirrored] $foot_y1
        segdrv::columns $dev [drain_of $dev $mirrored] $n_drain_y1
        lassign [segdrv::column_span $dev [drain_of $dev $mirrored]] x1 x2
        segdrv::rect metal1 $x1 $n_drain_y1 $x2 $n_drain_y2
    }
    segdrv::rect metal1 [lindex [segdrv::column_span $fa odd] 0] $foot_y1 \
        [lindex [segdrv::column_span $fb odd] 1] $foot_y2

    # header under the vdrv band and the cross-coupled pmos below it, halves joined where disable lands
    set h_y [expr {$vdrv1 - 0.55 - $wh / 2.0}]
    lassign [pair {XMPHA XMPHB} pfet $wh $nfh_left [expr {$nfh - $nfh_left}] $lh $xc $h_y] ha hb
    segdrv::rect locali [lindex [dict get $ha joiner] 0] [expr {$h_y - 0.2}] \
        [lindex [dict get $hb joiner] 1] [expr {$h_y + 0.2}]
    set head_y2 [expr {[dict get $ha bottom] - 0.2}]
    set head_y1 [expr {$head_y2 - $bus}]
    foreach dev [list $ha $hb] {
        segdrv::columns $dev even [expr {$vdrv1 + 0.2}]
        segdrv::columns $dev odd $head_y2
    }

    lassign [segdrv::size $sizes XMPA] wp nfp lp
    set p_y [expr {$head_y1 - 0.2 - $wp / 2.0}]
    lassign [pair {XMPA XMPB} pfet $wp $nfp $nfp $lp $xc $p_y] pa pb
    set p_drain_y2 [expr {[dict get $pa bottom] - 0.2}]
    set p_drain_y1 [expr {$p_drain_y2 - $bus}]
    foreach dev [list $pa $pb] mirrored {0 1} {
        segdrv::columns $dev [source_of $dev $mirrored] $head_y1
        segdrv::columns $dev [drain_of $dev $mirrored] $p_drain_y2
        lassign [segdrv::column_span $dev [drain_of $dev $mirrored]] x1 x2
        segdrv::rect metal1 $x1 $p_drain_y1 $x2 $p_drain_y2
    }
    segdrv::rect metal1 [lindex [segdrv::column_span $ha odd] 0] $head_y1 \
        [lindex [segdrv::column_span $hb odd] 1] $head_y2
    if {$n_drain_y2 > $s3 - 1.2 || $p_drain_y1 < $s3 + 1.2} {
        error "$cell: no room between the drain buses for the stage-3 crossing"
    }

    # each side's gates on a met1 spine over its joiners, driven from the other side
    set spines {}
    foreach n [list $na $nb] p [list $pa $pb] {
        lassign [dict get $n joiner] j1 j2
        set x [expr {($j1 + $j2) / 2.0}]
        segdrv::rect metal1 [expr {$x - 0.2}] [dict get $n y] [expr {$x + 0.2}] [dict get $p y]
        contact $x [dict get $n y]
        contact $x [dict get $p y]
        lappend spines $x
    }
    lassign $spines x_spine_a x_spine_b

    # each side's drains joined at its first drain column, and up to the stage-3 line
    foreach n [list $na $nb] mirrored {0 1} {
        set x [column $n [expr {$mirrored ? [dict get $n nf] - 1 : 1}]]
        segdrv::rect metal1 [expr {$x - 0.3}] $n_drain_y1 [expr {$x + 0.3}] $p_drain_y2
        segdrv::via1 [expr {$x - 0.13}] [expr {$s3 - 0.25}] [expr {$x + 0.13}] [expr {$s3 + 0.25}]
        segdrv::via2 [expr {$x - 0.15}] [expr {$s3 - 0.3}] [expr {$x + 0.15}] [expr {$s3 + 0.3}]
    }

    # stage-3 lines cross over the middle, a above b, each to the far side's spine
    segdrv::rect metal3 0 [expr {$s3 - $s3_half}] [expr {$x_spine_a - 0.63}] [expr {$s3 + $s3_half}]
    segdrv::rect metal3 [expr {$x_spine_a - 1.2}] [expr {$s3 + 0.25}] [expr {$x_spine_b + 0.3}] [expr {$s3 + 0.75}]
    segdrv::rect metal3 [expr {$x_spine_b + 0.63}] [expr {$s3 - $s3_half}] $width [expr {$s3 + $s3_half}]
    segdrv::rect metal3 [expr {$x_spine_a - 0.3}] [expr {$s3 - 0.75}] [expr {$x_spine_b + 1.2}] [expr {$s3 - 0.25}]
    foreach x [list $x_spine_b $x_spine_a] y [list [expr {$s3 + 0.5}] [expr {$s3 - 0.5}]] {
        via $x $y
        segdrv::via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # stage-1 lines in from the edges, down to the gates on met2
    segdrv::rect metal3 0 [expr {$s1 - $s1_half}] [expr {$x_a + 0.22}] [expr {$s1 + $s1_half}]
    segdrv::rect metal3 [expr {$x_b - 0.22}] [expr {$s1 - $s1_half}] $width [expr {$s1 + $s1_half}]
    foreach x [list $x_a $x_b] {
        segdrv::via2 [expr {$x - 0.15}] [expr {$s1 - 0.15}] [expr {$x + 0.15}] [expr {$s1 + 0.15}]
    }

    # nand pull-downs under the driver's vss band and nor pull-ups on the converter's vdd band,
    # a inputs left of the centre line and b inputs right
    set offsets {-2.4 -0.9 0.9 2.4}
    set logic {}
    set names {XMPE1 XMPN1 XMPN2 XMPE2}
    set p_width 0
    foreach name $names {set p_width [expr {max($p_width, [lindex [segdrv::size $sizes $name] 0])}]}
    set p_top [expr {$cv_vdd2 + 1.0 + $p_width}]
    foreach name $names offset $offsets {
        dict set logic $name [single $name pfet $sizes [expr {$xc + $offset}] $p_top]
    }
    set names {XMNN1 XMNE1 XMNE2 XMNN2}
    set n_top [expr {$vss1 - 0.9}]
    foreach name $names offset $offsets {
        dict set logic $name [single $name nfet $sizes [expr {$xc + $offset}] $n_top]
    }
    dict with logic {}
    set n_bottom $n_top
    foreach name $names {set n_bottom [expr {min($n_bottom, [dict get [dict get $logic $name] bottom])}]}
    set y_stub [expr {$p_top + 0.85}]
    set y_pullup [expr {$p_top + 1.45}]
    set y_enable [expr {$n_bottom - 0.45}]
    set y_disable [expr {$y_enable - 0.65}]
    if {$y_disable - $y_pullup < 0.5} {
        error "$cell: no room for the logic between the converter's vdd band and the driver's vss band"
    }

    # nmos gates on their bottom pads and pmos gates on their top pads, a and b to their drops
    foreach {first last x side} [list $XMNN1 $XMNE1 $x_a bar_bottom $XMNE2 $XMNN2 $x_b bar_bottom \
            $XMPE1 $XMPN1 $x_a bar_top $XMPN2 $XMPE2 $x_b bar_top] {
        lassign [dict get $first $side] y1 y2
        set x1 [expr {min($x - 0.2, [lindex [dict get $first gates] 0] - 0.165)}]
        set x2 [expr {max($x + 0.2, [lindex [dict get $last gates] 0] + 0.165)}]
        segdrv::rect locali $x1 $y1 $x2 $y2
        contact $x [expr {($y1 + $y2) / 2.0}]
        via $x [expr {($y1 + $y2) / 2.0}]
    }
    foreach x [list $x_a $x_b] {
        segdrv::rect metal2 [expr {$x - 0.15}] [expr {[lindex [dict get $XMPE1 bar_top] 0] + 0.1}] \
            [expr {$x + 0.15}] [expr {$s1 + 0.15}]
    }

    # nand: series pair with its middle node above, sources up to vss
    set y_nand [expr {$n_top + 0.45}]
    riser $XMNE1 1 [expr {$y_nand + 0.15}]
    riser $XMNE2 0 [expr {$y_nand + 0.15}]
    segdrv::rect metal1 [expr {[column $XMNE1 1] - 0.115}] [expr {$y_nand - 0.15}] \
        [expr {[column $XMNE2 0] + 0.115}] [expr {$y_nand + 0.15}]
    foreach {dev index} [list $XMNE2 1 $XMNN1 0 $XMNN2 1] {
        riser $dev $index [expr {$vss1 + 0.2}]
    }
    riser $XMNE1 0 [expr {$y_enable - 0.19}]
    segdrv::rect metal1 [expr {[column $XMNE1 0] - 0.115}] [expr {$y_enable - 0.19}] \
        [expr {$x_enable + 0.19}] [expr {$y_enable + 0.19}]
    via $x_enable $y_enable
    riser $XMNN1 1 [expr {$y_disable - 0.15}]
    riser $XMNN2 0 [expr {$y_disable - 0.15}]
    segdrv::rect metal1 [expr {[column $XMNN1 1] - 0.115}] [expr {$y_disable - 0.15}] \
        [expr {[column $XMNN2 0] + 0.115}] [expr {$y_disable + 0.15}]
    via $x_disable $y_disable

    # nor: series pair with its middle node below, nand pull-ups in parallel beside it
    set y_norm [expr {$cv_vdd2 + 0.5}]
    riser $XMPN1 1 [expr {$y_norm - 0.15}]
    riser $XMPN2 0 [expr {$y_norm - 0.15}]
    segdrv::rect metal1 [expr {[column $XMPN1 1] - 0.115}] [expr {$y_norm - 0.15}] \
        [expr {[column $XMPN2 0] + 0.115}] [expr {$y_norm + 0.15}]
    foreach {dev index} [list $XMPE1 0 $XMPN1 0 $XMPE2 1] {
        riser $dev $index [expr {$cv_vdd2 - 0.2}]
    }
    riser $XMPN2 1 [expr {$y_stub + 0.19}]
    segdrv::rect metal1 [expr {$x_disable - 0.19}] [expr {$y_stub - 0.19}] \
        [expr {[column $XMPN2 1] + 0.115}] [expr {$y_stub + 0.19}]
    via $x_disable $y_stub
    riser $XMPE1 1 [expr {$y_pullup + 0.15}]
    riser $XMPE2 0 [expr {$y_pullup + 0.15}]
    segdrv::rect metal1 [expr {[column $XMPE1 1] - 0.115}] [expr {$y_pullup - 0.15}] \
        [expr {[column $XMPE2 0] + 0.115}] [expr {$y_pullup + 0.15}]
    via $x_enable $y_pullup

    # enable up to the footer, disable up to the header
    segdrv::rect metal2 [expr {$x_enable - 0.15}] $y_pullup [expr {$x_enable + 0.15}] $f_y
    contact $x_enable $f_y
    via $x_enable $f_y
    segdrv::rect metal2 [expr {$x_disable - 0.15}] $y_stub [expr {$x_disable + 0.15}] $h_y
    contact $x_disable $h_y
    via $x_disable $h_y

    # bands, wells and taps
    foreach band [list [list $cv_vdd1 $cv_vdd2] [list $vss1 $vss2] [list $vdrv1 $vdrv2]] {
        segdrv::rect metal1 0 [lindex $band 0] $width [lindex $band 1]
    }
    segdrv::tap p 0.5 [expr {$vss1 + 0.5}] [expr {$width - 0.5}] [expr {$vss2 - 0.5}]
    set well_x1 [expr {[dict get $XMPE1 left] - 0.6}]
    set well_x2 [expr {[dict get $XMPE2 right] + 0.6}]
    segdrv::tap n [expr {$well_x1 + 0.4}] [expr {$cv_vdd1 + 0.6}] [expr {$well_x2 - 0.4}] [expr {$cv_vdd1 + 1.4}]
    segdrv::rect nwell $well_x1 [expr {$cv_vdd1 + 0.3}] $well_x2 [expr {$p_top + 0.6}]
    set well_x1 [expr {[dict get $ha left] - 0.6}]
    set well_x2 [expr {[dict get $hb right] + 0.6}]
    segdrv::tap n [expr {$well_x1 + 0.4}] [expr {$vdrv1 + 0.8}] [expr {$well_x2 - 0.4}] [expr {$vdrv1 + 1.6}]
    segdrv::rect nwell $well_x1 [expr {[dict get $pa bottom] - 0.5}] $well_x2 $vdrv2

    # ports
    segdrv::label_port stage1_a metal3 1 0 [expr {$s1 - $s1_half}] 0.5 [expr {$s1 + $s1_half}]
    segdrv::label_port stage1_b metal3 2 [expr {$width - 0.5}] [expr {$s1 - $s1_half}] $width [expr {$s1 + $s1_half}]
    segdrv::label_port stage3_a metal3 3 0 [expr {$s3 - $s3_half}] 0.5 [expr {$s3 + $s3_half}]
    segdrv::label_port stage3_b metal3 4 [expr {$width - 0.5}] [expr {$s3 - $s3_half}] $width [expr {$s3 + $s3_half}]
    segdrv::label_port vdd metal1 5 0 $cv_vdd1 $width $cv_vdd2
    segdrv::label_port vdrv metal1 6 0 $vdrv1 $width $vdrv2
    segdrv::label_port vss metal1 7 0 $vss1 $width $vss2

    select top cell
    puts "$cell: [format %.3f $width] x [format %.3f $vdrv2] um"
    return $width
}

proc draw_coupling_msb {levels} {
    return [coupling::draw coupling_msb coupling_msb $levels]
}

proc draw_coupling_lsb {levels} {
    return [coupling::draw coupling_lsb coupling_lsb $levels]
}

namespace eval core {
    variable pitch 60.0
    # lane name, driver cell, converter inp, inn and ibias nets, segment output.
    # Each bit's coupling cell stands between its lanes, and arm B is drawn as
    # the mirror image of arm A about it.
    variable lanes {
        a_msb segdrv_msb rx_msb_p rx_msb_n ib_cv0 seg_a_msb
        b_msb segdrv_msb rx_msb_n rx_msb_p ib_cv2 seg_b_msb
        a_lsb segdrv_lsb rx_lsb_p rx_lsb_n ib_cv1 seg_a_lsb
        b_lsb segdrv_lsb rx_lsb_n rx_lsb_p ib_cv3 seg_b_lsb
    }
    variable couplings {segdrv_msb coupling_msb segdrv_lsb coupling_lsb}
    # converter-to-driver supply risers, from the lane's outer edge
    variable joins {vss 3.0 vdd 5.0}
    variable ports {rx_msb_p rx_msb_n rx_lsb_p rx_lsb_n ib_cv0 ib_cv1 ib_cv2 ib_cv3 pd
        seg_a_msb seg_a_lsb seg_b_msb seg_b_lsb vdd vdrv vss}

    # receiver channel, bottom up: pd on met1, then each bit's trunk pair on met4 under its own
    # half. The pair's pitch is kept beyond the 8 um out to which Magic extracts sidewall coupling.
    variable pd_y 0.6
    variable pd_width 0.4
    variable trunk_width 0.42
    variable trunk_low 4.0
    variable trunk_pitch 8.5
    variable trunk_clear 3.0

    variable row_gap 1.2
    variable margin 0.5
    # via stacks are 1.4 um wide on met1 to met3, risers on met3 alike
    variable stack_half 0.7
    variable stack_pitch 5.0
}

proc core::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc core::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc core::pin {name layer x1 y1 x2 y2} {
    variable ports
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

# the kit's generators misplace devices while units are microns, so reads switch back
proc core::readbox {} {
    units microns
    set values [box values]
    units internal
    return $values
}

# geometry read back from a drawn cell

proc core::label_box {name} {
    box values 0 0 0 0
    findlabel $name
    set found [readbox]
    if {[lindex $found 2] - [lindex $found 0] <= 0} {
        error "core: no label $name in [cellname list self]"
    }
    return $found
}

proc core::labels_in {x1 y1 x2 y2} {
    select clear
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select area labels
    units microns
    set found [select bbox]
    units internal
    select clear
    return $found
}

proc core::measure {cell} {
    load $cell
    select top cell
    set bbox [readbox]
    select clear
    lassign $bbox x1 y1 x2 y2
    return [dict create x $x1 y $y1 w [expr {$x2 - $x1}] h [expr {$y2 - $y1}]]
}

proc core::converter_geometry {} {
    set g [measure cml2cmos]
    set x0 [dict get $g x]
    set y0 [dict get $g y]
    foreach name {inp inn pd ibias out} {
        lassign [label_box $name] x1 y1 x2 y2
        dict set g $name [expr {($x1 + $x2) / 2.0 - $x0}]
    }
    foreach name {vss vdd} {
        lassign [label_box $name] x1 y1 x2 y2
        if {$y2 - $y1 < 1.0} {
            error "core: no $name band found in cml2cmos"
        }
        dict set g band_$name [list [expr {$y1 - $y0}] [expr {$y2 - $y0}]]
    }
    return $g
}

# the driver has two vss bands, told apart by where they sit about vdd.
# Labels are found only when wholly inside the window, and the in pin that
# shares the lower window lies within the vss band, below the stage ports.
proc core::driver_geometry {cell} {
    set g [measure $cell]
    set x0 [dict get $g x]
    set y0 [dict get $g y]
    lassign [label_box in] x1 y1 x2 y2
    dict set g in [expr {($x1 + $x2) / 2.0 - $x0}]
    lassign [label_box out] x1 y1 x2 y2
    dict set g out [list [expr {$x1 - $x0}] [expr {$x2 - $x0}]]
    foreach name {stage1 stage3} {
        lassign [label_box $name] x1 y1 x2 y2
        dict set g $name [expr {($y1 + $y2) / 2.0 - $y0}]
    }
    foreach name {vdd vdrv} {
        lassign [label_box $name] x1 y1 x2 y2
        dict set g band_$name [list [expr {$y1 - $y0}] [expr {$y2 - $y0}]]
    }
    lassign [dict get $g band_vdd] vdd1 vdd2
    lassign [dict get $g band_vdrv] vdrv1 vdrv2
    lassign [label_box stage1] x1 stage1_y1 x2 y2
    set vss_hi [expr {min($vdd1, $stage1_y1 - $y0) - 0.01}]
    foreach name {vss vssf} lo [list 0 [expr {$vdd2 + 0.01}]] hi [list $vss_hi [expr {$vdrv1 - 0.01}]] {
        lassign [labels_in $x0 [expr {$y0 + $lo}] [expr {$x0 + [dict get $g w]}] [expr {$y0 + $hi}]] x1 y1 x2 y2
        if {$y2 - $y1 < 1.0} {
            error "core: no $name band found in $cell"
        }
        dict set g band_$name [list [expr {$y1 - $y0}] [expr {$y2 - $y0}]]
    }
    return $g
}

# free of met2 and its vias over the box, in the cell now loaded
proc core::free {x1 y1 x2 y2} {
    select clear
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    select area metal2,via1,via2
    set hit [lindex [what -list] 0]
    select clear
    return [expr {[llength $hit] == 0}]
}

# x of the via stacks on each band of a cell. A stack carries met3 from its
# band to the strap, so two stacks whose met3 spans overlap keep apart, and so
# do the reserved risers, given as x and span.
proc core::spots {cell geometry spans reserved} {
    variable stack_half
    variable stack_pitch
    load $cell
    set x0 [dict get $geometry x]
    set y0 [dict get $geometry y]
    set w [dict get $geometry w]
    set apart [expr {2 * $stack_half + 0.4}]
    set clear [expr {$stack_half + 0.35}]
    set taken $reserved
    set result {}
    foreach {name band span} $spans {
        lassign $band b1 b2
        set xs {}
        set last -1e9
        for {set x [expr {$clear + 0.2}]} {$x <= $w - $clear - 0.2} {set x [snap [expr {$x + 0.2}]]} {
            if {$x - $last < $stack_pitch} continue
            set ok 1
            foreach {tx tspan} $taken {
                if {abs($x - $tx) < $apart && [lindex $span 0] < [lindex $tspan 1] + 0.4 \
                        && [lindex $tspan 0] < [lindex $span 1] + 0.4} {
                    set ok 0
                    break
                }
            }
            if {!$ok} continue
            if {![free [expr {$x0 + $x - $clear}] [expr {$y0 + $b1 - 0.2}] \
                    [expr {$x0 + $x + $clear}] [expr {$y0 + $b2 + 0.2}]]} continue
            lappend xs $x
            lappend taken $x $span
            set last $x
        }
        if {[llength $xs] == 0} {
            error "core: no room for a via stack on the $name band of $cell"
        }
        dict set result $name $xs
    }
    return $result
}

# met1 band up to a met4 strap; via3 sits beside the via1/via2 pair
proc core::stack {x band strap} {
    variable stack_half
    lassign $band b1 b2
    lassign $strap s1 s2
    set x1 [expr {$x - $stack_half}]
    set x2 [expr {$x + $stack_half}]
    rect metal1 $x1 [expr {$b1 + 0.1}] $x2 [expr {$b2 - 0.1}]
    rect metal2 $x1 [expr {$b1 + 0.1}] $x2 [expr {$b2 - 0.1}]
    rect metal3 $x1 [expr {min($b1, $s1) + 0.1}] $x2 [expr {max($b2, $s2) - 0.1}]
    rect via1 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x - 0.05}] [expr {$b2 - 0.2}]
    rect via2 [expr {$x1 + 0.1}] [expr {$b1 + 0.2}] [expr {$x - 0.05}] [expr {$b2 - 0.2}]
    rect via3 [expr {$x + 0.05}] [expr {$s1 + 0.2}] [expr {$x2 - 0.1}] [expr {$s2 - 0.2}]
}

# x in the core of a point at x local in a lane, drawn mirrored or not
proc core::at {x mirrored span local} {
    if {$mirrored} {
        return [expr {$x + $span - $local}]
    }
    return [expr {$x + $local}]
}

# met3 riser between two met4 straps
proc core::riser {x from to} {
    variable stack_half
    set lo [expr {min([lindex $from 0], [lindex $to 0])}]
    set hi [expr {max([lindex $from 1], [lindex $to 1])}]
    rect metal3 [expr {$x - $stack_half}] [expr {$lo + 0.1}] [expr {$x + $stack_half}] [expr {$hi - 0.1}]
    foreach span [list $from $to] {
        rect via3 [expr {$x - $stack_half + 0.1}] [expr {[lindex $span 0] + 0.2}] \
            [expr {$x + $stack_half - 0.1}] [expr {[lindex $span 1] - 0.2}]
    }
}

# column of shorted dummies on a met1 spine, tapped below the spine;
# side tells which side of the spine the devices sit
proc core::dummies {kind x y1 y2 side straps} {
    variable stack_half
    if {$kind == "n"} {
        set device sky130_fd_pr__nfet_01v8
        set l 0.15
        set diff psd
        set cont psc
    } else {
        set device sky130_fd_pr__pfet_01v8
        set l 0.18
        set diff nsd
        set cont nsc
    }
    set w 2.0
    set half [cml2cmos::halfwidth $l 1]
    set sign [expr {$side == "right" ? 1 : -1}]
    set x_dev [expr {$x + $sign * ($stack_half + 0.25 + $half)}]
    set step [expr {$w + 1.6}]
    set count [expr {int(($y2 - $y1 - 1.2) / $step)}]
    set first [snap [expr {$y1 + ($y2 - $y1 - $count * $step) / 2.0 + 0.3}]]

    for {set i 0} {$i < $count} {incr i} {
        set dev [cml2cmos::mos XDUMMY_${kind}_[string map {. p} [format %.2f $x]]_$i \
            $device $w $l 1 $x_dev [expr {$first + $i * $step}]]
        cml2cmos::dummycap $dev
        set y [dict get $dev padtop]
        set inner [lindex [dict get $dev contacts] [expr {$side == "right" ? 0 : "end"}]]
        rect li $x [expr {$y - 0.085}] $inner [expr {$y + 0.085}]
    }

    rect $diff [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect metal1 [expr {$x - $stack_half}] $y1 [expr {$x + $stack_half}] $y2
    if {$kind == "p"} {
        set outer [expr {$x_dev + $sign * ($half + 0.4)}]
        set back [expr {$x - $sign * 0.6}]
        rect nwell $back [expr {$y1 - 0.4}] $outer [expr {$y2 + 0.4}]
    }

    # straps are reached where they cross the spine
    foreach strap $straps {
        lassign $strap s1 s2
        set s1 [expr {max($s1, $y1)}]
        set s2 [expr {min($s2, $y2)}]
        if {$s2 - $s1 >= 1.0} {
            stack $x [list $s1 $s2] [list $s1 $s2]
        }
    }
}

# met2 drop onto a met4 trunk, via3 beside via2 on the side given (1 right, -1 left)
proc core::junction {x y side} {
    set x3 [expr {$x + $side * 0.41}]
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal3 [expr {min($x - 0.22, $x3 - 0.19)}] [expr {$y - 0.22}] [expr {max($x + 0.22, $x3 + 0.19)}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via3 [expr {$x3 - 0.16}] [expr {$y - 0.16}] [expr {$x3 + 0.16}] [expr {$y + 0.16}]
}

proc core::draw {} {
    variable pitch
    variable lanes
    variable couplings
    variable joins
    variable pd_y
    variable pd_width
    variable trunk_width
    variable trunk_low
    variable trunk_pitch
    variable trunk_clear
    variable row_gap
    variable margin
    variable stack_half

    draw_cml2cmos
    draw_segdrv_msb
    draw_segdrv_lsb
    drc off

    set cv [converter_geometry]
    set drivers {}
    foreach cell {segdrv_msb segdrv_lsb} {
        dict set drivers $cell [driver_geometry $cell]
    }
    set w_cv [dict get $cv w]
    set h_cv [dict get $cv h]
    set w_drv 0
    set h_drv 0
    set reference {}
    dict for {cell g} $drivers {
        set w_drv [expr {max($w_drv, [dict get $g w])}]
        if {[dict get $g h] > $h_drv} {
            set h_drv [dict get $g h]
            set reference $cell
        }
    }
    if {max($w_cv, $w_drv) > $pitch - 1.0} {
        error "core: a lane is wider than the $pitch um pitch allows"
    }
    set gap [expr {$pitch - $w_drv}]

    # floorplan: receiver channel, converter row, driver row
    set y_low $trunk_low
    set y_high [expr {$y_low + $trunk_pitch}]
    set y_cv [snap [expr {$y_high + $trunk_width / 2.0 + $trunk_clear}]]
    set y_drv [snap [expr {$y_cv + $h_cv + $row_gap}]]
    set height [snap [expr {$y_drv + $h_drv}]]
    set dummy_width 3.0

    # coupling cells span both rows on the converter's and the driver's rails,
    # and meet the drivers' stage ports at their edges
    set rise [expr {$y_drv - $y_cv}]
    set coupling_geometry {}
    foreach {driver cell} $couplings {
        set g [dict get $drivers $driver]
        set levels [dict create cv_vdd [dict get $cv band_vdd]]
        foreach name {vss vdrv} {
            lassign [dict get $g band_$name] b1 b2
            dict set levels drv_$name [list [expr {$rise + $b1}] [expr {$rise + $b2}]]
        }
        foreach name {stage1 stage3} {
            dict set levels $name [expr {$rise + [dict get $g $name]}]
        }
        set w [draw_$cell $levels]
        dict set coupling_geometry $cell [dict create x 0 y 0 w $w h [expr {$rise + $h_drv}] \
            band_vdd [dict get $levels cv_vdd] \
            band_vss [dict get $levels drv_vss] band_vdrv [dict get $levels drv_vdrv]]
    }

    # lanes left to right, each A lane followed by its bit's coupling cell
    set x [snap [expr {$margin + $dummy_width + $gap}]]
    set x_first $x
    set placements {}
    foreach {lane driver inp inn ibias seg} $lanes {
        set mirrored [string match b_* $lane]
        dict set placements $lane [list $x $mirrored]
        if {$mirrored} {
            set x_end [expr {$x + $w_drv}]
            set x [expr {$x + $pitch}]
        } else {
            set cell [dict get $couplings $driver]
            dict set placements $cell [expr {$x + $w_drv}]
            set x [expr {$x + $w_drv + [dict get $coupling_geometry $cell w]}]
        }
    }
    set width [snap [expr {$x_end + $gap + $dummy_width + $margin}]]

    # strap levels: converter bands, and the bands of the taller driver
    foreach name {vss vdd} {
        lassign [dict get $cv band_$name] b1 b2
        set strap_cv($name) [list [expr {$y_cv + $b1}] [expr {$y_cv + $b2}]]
    }
    foreach name {vss vdd vssf vdrv} {
        lassign [dict get $drivers $reference band_$name] b1 b2
        set strap_drv($name) [list [expr {$y_drv + $b1}] [expr {$y_drv + $b2}]]
    }

    # stacks keep clear of the riser columns at the lanes' outer edges
    set converter_spans {}
    set reserved {}
    foreach name {vss vdd} {
        set band [dict get $cv band_$name]
        lappend converter_spans $name $band $band
        lappend reserved [expr {$w_drv - [dict get $joins $name]}] [list [lindex $band 0] 1e9]
    }
    set converter_spots [spots cml2cmos $cv $converter_spans $reserved]
    dict for {cell g} $drivers {
        set reserved {}
        foreach {name x} $joins {
            set top [expr {[lindex $strap_drv($name) 1] - $y_drv}]
            lappend reserved $x [list -1e9 $top]
        }
        set spans {}
        foreach name {vss vdd vssf vdrv} {
            set band [dict get $g band_$name]
            set level [list [expr {[lindex $strap_drv($name) 0] - $y_drv}] [expr {[lindex $strap_drv($name) 1] - $y_drv}]]
            lappend spans $name $band [list [expr {min([lindex $band 0], [lindex $level 0])}] \
                [expr {max([lindex $band 1], [lindex $level 1])}]]
        }
        dict set driver_spots $cell [spots $cell $g $spans $reserved]
    }
    set coupling_straps [list vdd $strap_cv(vdd) vss $strap_drv(vss) vdrv $strap_drv(vdrv)]
    dict for {cell g} $coupling_geometry {
        set spans {}
        foreach {name strap} $coupling_straps {
            set band [dict get $g band_$name]
            lappend spans $name $band $band
        }
        dict set coupling_spots $cell [spots $cell $g $spans {}]
    }

    cellname create core
    load core
    drc off
    box values 0 0 0 0

    # coupling cells
    dict for {cell g} $coupling_geometry {
        set xc [dict get $placements $cell]
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${xc}um ${y_cv}um
        identify x$cell
        foreach {name strap} $coupling_straps {
            lassign [dict get $g band_$name] b1 b2
            set band [list [expr {$y_cv + $b1}] [expr {$y_cv + $b2}]]
            foreach spot [dict get $coupling_spots $cell $name] {
                stack [expr {$xc + $spot}] $band $band
            }
        }
    }

    # lanes, arm B mirrored so that both arms meet their coupling cell alike. Each converter
    # faces the other way from its driver, which puts its inputs at the lane's inner edge.
    foreach {lane driver inp inn ibias seg} $lanes {
        lassign [dict get $placements $lane] x mirrored
        set turned [expr {!$mirrored}]
        set g [dict get $drivers $driver]
        box values 0 0 0 0
        if {$turned} {
            getcell cml2cmos h child [dict get $cv x]um [dict get $cv y]um parent [expr {$x + $w_drv}]um ${y_cv}um
        } else {
            getcell cml2cmos child [dict get $cv x]um [dict get $cv y]um parent ${x}um ${y_cv}um
        }
        identify xconv_$lane
        box values 0 0 0 0
        if {$mirrored} {
            getcell $driver h child [dict get $g x]um [dict get $g y]um parent [expr {$x + $w_drv}]um ${y_drv}um
        } else {
            getcell $driver child [dict get $g x]um [dict get $g y]um parent ${x}um ${y_drv}um
        }
        identify xdrv_$lane

        # converter out to driver in across the row gap
        set x_out [at $x $turned $w_drv [dict get $cv out]]
        set x_in [at $x $mirrored $w_drv [dict get $g in]]
        set y_jog [expr {$y_cv + $h_cv + $row_gap / 2.0}]
        rect metal2 [expr {$x_out - 0.25}] [expr {$y_cv + $h_cv - 0.5}] [expr {$x_out + 0.25}] [expr {$y_jog + 0.25}]
        rect metal2 [expr {min($x_in, $x_out) - 0.25}] [expr {$y_jog - 0.25}] \
            [expr {max($x_in, $x_out) + 0.25}] [expr {$y_jog + 0.25}]
        rect metal2 [expr {$x_in - 0.25}] [expr {$y_jog - 0.25}] [expr {$x_in + 0.25}] [expr {$y_drv + 0.5}]

        # segment output up to the top edge
        lassign [dict get $g out] o1 o2
        set o1 [at $x $mirrored $w_drv $o1]
        set o2 [at $x $mirrored $w_drv $o2]
        rect metal2 $o1 [expr {$y_drv + [dict get $g h] - 0.5}] $o2 $height
        pin $seg metal2 [expr {min($o1, $o2)}] [expr {$height - 0.5}] [expr {max($o1, $o2)}] $height

        # converter supply stacks
        foreach name {vss vdd} {
            lassign [dict get $cv band_$name] b1 b2
            set band [list [expr {$y_cv + $b1}] [expr {$y_cv + $b2}]]
            foreach spot [dict get $converter_spots $name] {
                stack [at $x $turned $w_drv $spot] $band $band
            }
        }

        # driver supply stacks, rising to the straps where the bands sit lower or higher
        set spots [dict get $driver_spots $driver]
        foreach name {vss vdd vssf vdrv} {
            lassign [dict get $g band_$name] b1 b2
            set band [list [expr {$y_drv + $b1}] [expr {$y_drv + $b2}]]
            foreach spot [dict get $spots $name] {
                stack [at $x $mirrored $w_drv $spot] $band $strap_drv($name)
            }
        }

        # converter straps joined to the driver straps
        foreach {name spot} $joins {
            riser [at $x $mirrored $w_drv $spot] $strap_cv($name) $strap_drv($name)
        }
    }

    # receiver channel: converter inputs gathered by bit, and the bias pins
    set bits {}
    set near 0
    set far 0
    set pd_drops {}
    foreach {lane driver inp inn ibias seg} $lanes {
        lassign [dict get $placements $lane] x mirrored
        set turned [expr {!$mirrored}]
        set cell [dict get $couplings $driver]
        set centre [expr {[dict get $placements $cell] + [dict get $coupling_geometry $cell w] / 2.0}]
        if {[lsearch $bits $cell] < 0} {lappend bits $cell}
        dict set centres $cell $centre
        foreach name {inp inn} net [list $inp $inn] {
            lappend drops($cell,$net) [at $x $turned $w_drv [dict get $cv $name]]
        }
        if {!$mirrored} {
            dict set roles $cell [list $inp $inn]
            set near [expr {max($near, abs([lindex $drops($cell,$inp) end] - $centre))}]
            set far [expr {max($far, abs([lindex $drops($cell,$inn) end] - $centre))}]
        }
        lappend pd_drops [at $x $turned $w_drv [dict get $cv pd]]
        set xp [at $x $turned $w_drv [dict get $cv ibias]]
        rect metal2 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] [expr {$y_cv + 0.5}]
        pin $ibias metal2 [expr {$xp - 0.15}] 0 [expr {$xp + 0.15}] 0.5
    }

    # trunk pairs, the lsb pair the mirror image of the msb pair. Arm A's inp drop sits near the
    # centre and arm B's matching inn drop far out on the other side, and both bits take the
    # reach of the wider coupling cell, so that all four trunks are of one length. Drops of the
    # upper trunk run on down to the lower one, so that each net crosses the other once.
    foreach cell $bits upper_first {1 0} {
        set centre [dict get $centres $cell]
        lassign [dict get $roles $cell] inner outer
        foreach net [list $inner $outer] left [list $near $far] right [list $far $near] \
                upper [list $upper_first [expr {!$upper_first}]] {
            set y [expr {$upper ? $y_high : $y_low}]
            set x1 [expr {min($centre - $left, [tcl::mathfunc::min {*}$drops($cell,$net)])}]
            set x2 [expr {max($centre + $right, [tcl::mathfunc::max {*}$drops($cell,$net)])}]
            rect metal4 $x1 [expr {$y - $trunk_width / 2.0}] $x2 [expr {$y + $trunk_width / 2.0}]
            pin $net metal4 [expr {$centre - 0.5}] [expr {$y - $trunk_width / 2.0}] \
                [expr {$centre + 0.5}] [expr {$y + $trunk_width / 2.0}]
            foreach xp $drops($cell,$net) {
                rect metal2 [expr {$xp - 0.15}] [expr {$y_low - 0.21}] [expr {$xp + 0.15}] [expr {$y_cv + 0.5}]
                junction $xp $y [expr {$xp < $centre ? 1 : -1}]
            }
        }
    }

    # pd on met1 below the trunks
    set pd_x1 [expr {[tcl::mathfunc::min {*}$pd_drops] - 0.2}]
    set pd_x2 [expr {[tcl::mathfunc::max {*}$pd_drops] + 0.2}]
    rect metal1 $pd_x1 [expr {$pd_y - $pd_width / 2.0}] $pd_x2 [expr {$pd_y + $pd_width / 2.0}]
    pin pd metal1 $pd_x1 [expr {$pd_y - $pd_width / 2.0}] [expr {$pd_x1 + 1.0}] [expr {$pd_y + $pd_width / 2.0}]
    foreach xp $pd_drops {
        rect metal2 [expr {$xp - 0.16}] [expr {$pd_y - 0.16}] [expr {$xp + 0.16}] [expr {$y_cv + 0.5}]
        rect via1 [expr {$xp - 0.13}] [expr {$pd_y - 0.13}] [expr {$xp + 0.13}] [expr {$pd_y + 0.13}]
    }

    # supply straps on met4
    foreach name {vss vdd} {
        lassign $strap_cv($name) s1 s2
        rect metal4 0 [expr {$s1 + 0.1}] $width [expr {$s2 - 0.1}]
    }
    foreach name {vss vdd vssf vdrv} {
        lassign $strap_drv($name) s1 s2
        rect metal4 0 [expr {$s1 + 0.1}] $width [expr {$s2 - 0.1}]
    }

    # end dummies: n-type at the left, p-type at the right, one lane gap out
    set vss_straps [list $strap_cv(vss) $strap_drv(vss) $strap_drv(vssf)]
    set vdd_straps [list $strap_cv(vdd) $strap_drv(vdd)]
    set x_left [expr {$x_first - $gap - $dummy_width + $stack_half}]
    set x_right [expr {$x_end + $gap + $dummy_width - $stack_half}]
    dummies n $x_left [expr {$y_cv + 0.4}] [expr {$y_cv + $h_cv - 0.4}] right $vss_straps
    dummies n $x_left [expr {$y_drv + 0.4}] [expr {$height - 0.4}] right $vss_straps
    dummies p $x_right [expr {$y_cv + 1.0}] [expr {$y_cv + $h_cv - 1.4}] left $vdd_straps
    dummies p $x_right [expr {$y_drv + 1.0}] [expr {$height - 1.0}] left $vdd_straps

    # supply labels, one on each strap
    foreach {name strap} [list vss $strap_cv(vss) vdd $strap_drv(vdd) vdrv $strap_drv(vdrv)] {
        lassign $strap s1 s2
        pin $name metal4 0 [expr {$s1 + 0.1}] 1.0 [expr {$s2 - 0.1}]
    }

    select clear
    box values 0 0 0 0
    puts "core: [format %.2f $width] x [format %.2f $height] um"
    foreach {cell spots} [list cml2cmos $converter_spots {*}$driver_spots {*}$coupling_spots] {
        set counts {}
        dict for {name xs} $spots {lappend counts "$name [llength $xs]"}
        puts "core: via stacks in $cell: [join $counts {, }]"
    }
    return core
}

core::draw
file mkdir ../build/layout
gds write ../build/layout/core.gds
quit -noprompt
