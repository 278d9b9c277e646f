# outphase_core: branch A left of x = 0, branch B its mirror image, each running from its input
# capacitor at the outer edge to its stage at the centre line, p devices above n devices

# sizes from the schematics: total width and fingers, and l where it is not 0.15 um
set inv_p    {48 8}
set inv_n    {18 4}
set nand_p   {16 4}
set nand_n   {10 2}
set taper1_p {48 8}
set taper1_n {16 4}
set taper2_p {168 28}
set taper2_n {56 14}
set stage_p  {280 40}
set stage_n  {72 18}
set switch_p {7 1 0.35}
set switch_n {5 1}
set wake_p   {0.84 1}
set wake_n   {0.42 1}
set clamp_n  {1 1}
set cap_side 24
set res_length 5.25

# supplies, sized for the currents of pout at ff_cold against the kit's limits (doc/supply_currents.rst):
# the vdd_drv rail of met2 along the top edge passes under the two vdd_pa pins of met3 to its own
# pin of met3 at the centre, and the vss rail of met2 along the bottom edge has its pin between
# the two stage outputs; the vdd_pa and vss pins widen with the stage
set drv_rail 5.0
set drv_pin 6.0
set vss_rail 5.0

# signal band between the rows, and the gap between driver columns
set band {-1.0 0.4}
set gap 1.4

snap internal

# painting in branch coordinates, u measured outward from the centre line
proc um {value} {format %.3fum $value}
proc r {layer u0 y0 u1 y1} {
    set x0 [expr {$::side * $u0}]
    set x1 [expr {$::side * $u1}]
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc place {cell u y} {
    box values [um [expr {$::side * $u}]] [um $y] [um [expr {$::side * $u}]] [um $y]
    if {$::side < 0} {getcell $cell h child 0 0} else {getcell $cell child 0 0}
}

# finger geometry of the kit's procedures, l = 0.15 unless a size gives its own
proc length {size} {expr {[llength $size] > 2 ? [lindex $size 2] : 0.15}}
proc pitch {size} {expr {([lindex $size 1] == 1 ? 0.44 : 0.48) + [length $size] - 0.15}}
proc finger {size} {expr {[lindex $size 0] / double([lindex $size 1])}}
proc span {size} {expr {[lindex $size 1] * [pitch $size] / 2.0}}
proc ring {size} {expr {[span $size] + 0.655}}
proc column {name} {expr {max([ring [set ::${name}_p]], [ring [set ::${name}_n]])}}

# rows from the tallest fingers: the lowest p device edge 0.5 um under the band's top, the highest
# n device edge 3 um under its bottom, the vdd_drv rail 5.5 um over the p row and the vss rail
# 5 um under the n row (y0 the inner edge of each rail, y1 the core's edge)
set names {inv nand taper1 taper2 stage}
set wp [tcl::mathfunc::max {*}[lmap name $names {finger [set ${name}_p]}]]
set wn [tcl::mathfunc::max {*}[lmap name $names {finger [set ${name}_n]}]]
set yp [expr {$wp / 2 - 0.5}]
set yn [expr {-$wn / 2 - 4.0}]
set low [expr {$yn - $wn / 2}]
set drv [list [expr {$yp + $wp / 2 + 5.5}] [expr {$yp + $wp / 2 + 5.5 + $drv_rail}]]
set vss [list [expr {$low - 5.0}] [expr {$low - 5.0 - $vss_rail}]]

# feedback resistor hung from the vss rail: its substrate tie on the rail, f contact under the
# n row and g contact above; the input capacitor beside the g contact
set yres [expr {$low - 2.5 + $res_length / 2.0}]
set yd [expr {$yres - $res_length / 2.0 - 0.65}]
set yg [expr {$yres + $res_length / 2.0 + 0.85}]

# columns from the centre outward; the wider well gap keeps vdd_pa and vdd_drv apart
lassign [lmap name $names {column $name}] r0 r2 r3 r4 r5
set u5 [expr {1.0 + $r5}]
set bar5 [expr {$u5 + $r5 + 1.1}]
set u4 [expr {$bar5 + 1.1 + $r4}]
set bar4 [expr {$u4 + $r4 + $gap / 2}]
set u3 [expr {$bar4 + $gap / 2 + $r3}]
set bar3 [expr {$u3 + $r3 + $gap / 2}]
set u2 [expr {$bar3 + $gap / 2 + $r2}]
set bar2 [expr {$u2 + $r2 + $gap / 2}]
set u1 [expr {$bar2 + $gap / 2 + $r2}]
set bar1 [expr {$u1 + $r2 + $gap / 2}]
set u0 [expr {$bar1 + $gap / 2 + $r0}]
set bar0 [expr {$u0 + $r0 + 0.6}]
# sleep devices between the inverter's gate bar and the resistor: the feedback switch, with f
# running down its inner side, the inverter that makes wake, and the clamp on g
set uswitch [expr {$bar0 + 1.6}]
set barswitch [expr {$uswitch + [ring $switch_p] + 0.6}]
set uwake [expr {$barswitch + $gap / 2 + [column wake]}]
set barwake [expr {$uwake + [column wake] + 0.6}]
set uclamp [expr {$barwake + $gap / 2 + [ring $clamp_n]}]
set ures [expr {$uclamp + [ring $clamp_n] + 2.0 + 0.825}]
set ustack [expr {$ures + 1.5}]
# the input capacitor stands on the vss rail's outer edge, beside the resistor
set cap_half [expr {$cap_side / 2.0 + 0.93}]
set ucap [expr {$ures + 2.5 + $cap_half}]
set ycap [expr {[lindex $vss 1] + 0.5 + $cap_half}]
set edge [expr {$ucap + $cap_half}]
# each stage output leaves at the outer end of its stage, the vss pin between them
set uout [expr {$u5 + [span $stage_p] - 1.8}]

# device cells, each with its own guard ring tapped on the side facing its rail
proc fet {name type size {flavour ""}} {
    load $name -silent
    box values 0 0 0 0
    set tie [expr {$type eq "pfet" ? "viagt" : "viagb"}]
    set values [list w [finger $size] l [length $size] nf [lindex $size 1] guard 1 $tie 100]
    sky130::sky130_fd_pr__${type}_01v8${flavour}_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_01v8${flavour}_defaults] $values]
}
foreach name $names {
    fet core_${name}_p pfet [set ${name}_p]
    fet core_${name}_n nfet [set ${name}_n]
}
fet core_switch_p pfet $switch_p _lvt
fet core_switch_n nfet $switch_n _lvt
fet core_wake_p pfet $wake_p
fet core_wake_n nfet $wake_n
fet core_clamp_n nfet $clamp_n
load core_cap -silent
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $cap_side l $cap_side]]
load core_res -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $res_length viagb 100]]

load outphase_core -silent

# via1 in its own metal1 pad, because Magic wants 0.03 um of metal1 around the via on every side
proc via1 {u0 y0 u1 y1} {
    r m1 [expr {min($u0, $u1) - 0.03}] [expr {min($y0, $y1) - 0.03}] [expr {max($u0, $u1) + 0.03}] [expr {max($y0, $y1) + 0.03}]
    r m2c $u0 $y0 $u1 $y1
}

# one device's straps: vias on alternate source and drain columns (the first column goes to
# the side named by toward, +1 up, -1 down) and gate straps out to the gate bar at ubar
proc straps {u y size toward ubar} {
    set w [finger $size]
    set p [pitch $size]
    set first [expr {$u - [span $size]}]
    for {set i 0} {$i <= [lindex $size 1]} {incr i} {
        set sign [expr {$i % 2 ? -$toward : $toward}]
        set uc [expr {$first + $i * $p}]
        via1 [expr {$uc - 0.13}] [expr {$y + $sign * 0.2}] [expr {$uc + 0.13}] [expr {$y + $sign * ($w / 2 - 0.05)}]
    }
    foreach sign {1 -1} {
        r m1 [expr {$first + $p / 2 - 0.145}] [expr {$y + $sign * ($w / 2 + 0.16)}] \
            $ubar [expr {$y + $sign * ($w / 2 + 0.435)}]
    }
}

# supply block from a device's supply columns into its rail (or to end), with its ring tapped
proc rail {toward} {
    expr {$toward > 0 ? [lindex $::drv 0] + 0.1 : [lindex $::vss 0] - 0.1}
}
proc supply {u y size toward {end ""}} {
    set w [finger $size]
    set h [span $size]
    if {$end eq ""} {set end [rail $toward]}
    r m2 [expr {$u - $h - 0.13}] [expr {$y + $toward * 0.15}] [expr {$u + $h + 0.13}] $end
    via1 [expr {$u - $h}] [expr {$y + $toward * ($w / 2 + 0.70)}] [expr {$u + $h}] [expr {$y + $toward * ($w / 2 + 0.96)}]
}
proc tie {u y size toward} {
    set w [finger $size]
    set h [span $size]
    r m2 [expr {$u - $h - 0.13}] [expr {$y + $toward * ($w / 2 + 0.6)}] [expr {$u + $h + 0.13}] [rail $toward]
    via1 [expr {$u - $h}] [expr {$y + $toward * ($w / 2 + 0.70)}] [expr {$u + $h}] [expr {$y + $toward * ($w / 2 + 0.96)}]
}

# a device of one finger too short for split vias: a via across the middle of each column, the
# source column's met2 out to the ring's tie (side named by toward), the drain column's met2 the
# other way to end, and the gate straps to ubar on either side
proc single {u y size toward end ubar} {
    set w [finger $size]
    foreach x [list [expr {$u - 0.22}] [expr {$u + 0.22}]] {
        r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        r m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    r m2 [expr {$u - 0.35}] [expr {$y - $toward * 0.16}] [expr {$u - 0.09}] [expr {$y + $toward * ($w / 2 + 0.7)}]
    r m2 [expr {$u + 0.09}] [expr {$y + $toward * 0.16}] [expr {$u + 0.35}] $end
    tie $u $y $size $toward
    foreach sign {1 -1} {
        r m1 [expr {min($u - 0.145, $ubar)}] [expr {$y + $sign * ($w / 2 + 0.16)}] \
            [expr {max($u + 0.145, $ubar)}] [expr {$y + $sign * ($w / 2 + 0.435)}]
    }
}

# gate bar of a column, and the via from the band that feeds it
proc bar {ubar top bottom} {
    r m1 [expr {$ubar - 0.15}] $top [expr {$ubar + 0.15}] $bottom
}
proc feed {ubar y0 y1} {
    via1 [expr {$ubar - 0.15}] [expr {$y0 + 0.1}] [expr {$ubar + 0.15}] [expr {$y1 - 0.1}]
}

# one inverter column: devices, straps, gate bar, supplies and the output block between the rows;
# the p supply block ends at reach when given
proc inverter {name u ubar {reach ""}} {
    upvar #0 ${name}_p psize ${name}_n nsize
    place core_${name}_p $u $::yp
    place core_${name}_n $u $::yn
    straps $u $::yp $psize 1 $ubar
    straps $u $::yn $nsize -1 $ubar
    bar $ubar [expr {$::yp + [finger $psize] / 2 + 0.435}] [expr {$::yn - [finger $nsize] / 2 - 0.435}]
    supply $u $::yp $psize 1 $reach
    supply $u $::yn $nsize -1
    set h [expr {max([span $psize], [span $nsize]) + 0.13}]
    r m2 [expr {$u - $h}] [expr {$::yn + 0.15}] [expr {$u + $h}] [expr {$::yp - 0.15}]
}

# one branch, side -1 for A and +1 for B
proc branch {side} {
    global inv_p inv_n nand_p nand_n taper1_p taper1_n taper2_p taper2_n stage_p stage_n
    global yp yn low drv yres yd yg ycap band
    global r0 r4 u0 u1 u2 u3 u4 u5 bar0 bar1 bar2 bar3 bar4 bar5 ures ustack ucap edge uout
    set ::side $side
    lassign $band b0 b1

    # stage, whose p supply block stops under the vdd_drv rail and meets the vdd_pa plate in
    # via2, then the tapers and the self-biased inverter
    inverter stage $u5 $bar5 [expr {[lindex $drv 0] - 0.4}]
    set h [span $stage_p]
    r m3c [expr {$u5 - $h}] [expr {$yp + [finger $stage_p] / 2 + 1.2}] [expr {$u5 + $h}] [expr {[lindex $drv 0] - 0.6}]
    inverter taper2 $u4 $bar4
    inverter taper1 $u3 $bar3
    inverter inv $u0 $bar0
    foreach {u ubar} [list $u4 $bar5 $u3 $bar4] {
        r m2 [expr {$ubar - 0.15}] $b0 $u $b1
    }
    feed $bar5 $b0 $b1
    feed $bar4 $b0 $b1

    # nand: d and en on the upper pfet and nfet, the two nfets in series through m
    place core_nand_p $u1 $yp
    place core_nand_n $u1 $yn
    place core_nand_p $u2 $yp
    place core_nand_n $u2 $yn
    foreach u [list $u1 $u2] ubar [list $bar1 $bar2] {
        straps $u $yp $nand_p 1 $ubar
        straps $u $yn $nand_n -1 $ubar
        supply $u $yp $nand_p 1
    }
    supply $u2 $yn $nand_n -1
    tie $u1 $yn $nand_n -1
    set wp [finger $nand_p]
    set wn [finger $nand_n]
    set h [expr {[span $nand_p] + 0.13}]
    r m2 [expr {$u1 - $h}] [expr {$yn + 0.15}] [expr {$u1 + $h}] [expr {$yp - 0.15}]
    r m2 [expr {$bar3 - 0.15}] [expr {$yp - $wp / 2 + 0.05}] $u1 [expr {$yp - 0.15}]
    feed $bar3 [expr {$yp - $wp / 2 + 0.05}] [expr {$yp - 0.15}]
    r m2 [expr {$u1 + $h + 0.1}] [expr {$yn - $wn / 2 + 0.05}] [expr {$bar2 - 0.45}] [expr {$yn - 0.15}]
    r m2 [expr {$bar2 - 0.45}] [expr {$yn - $wn / 2 + 0.05}] [expr {$bar2 - 0.85}] [expr {$yn + $wn / 2 - 0.05}]
    r m2 [expr {$bar2 - 0.45}] [expr {$yn + 0.15}] [expr {$u2 - 0.25}] [expr {$yn + $wn / 2 - 0.05}]
    set top [expr {$yp + $wp / 2 + 0.435}]
    bar $bar1 $top [expr {$yn - $wn / 2 - 0.435}]
    bar $bar2 $top [expr {$low - 1.75}]
    r m2 $u0 $b0 [expr {$bar1 - 0.15}] $b1
    feed $bar1 $b0 $b1

    # enable: up from the bottom edge onto the gate bar
    via1 [expr {$bar2 - 0.15}] [expr {$low - 1.75}] [expr {$bar2 + 0.15}] [expr {$low - 1.45}]
    r m2 [expr {$bar2 - 0.2}] [expr {$low - 2.4}] [expr {$bar2 + 0.2}] [expr {$low - 1.4}]
    r m3c [expr {$bar2 - 0.2}] [expr {$low - 2.4}] [expr {$bar2 + 0.2}] [expr {$low - 2.0}]
    r m3 [expr {$bar2 - 0.3}] [lindex $::vss 1] [expr {$bar2 + 0.3}] [expr {$low - 1.95}]

    # sleep devices
    global switch_p switch_n wake_p wake_n clamp_n uswitch barswitch uwake barwake uclamp
    set bottom [lindex $::vss 1]

    # feedback switch: d on the inner halves, joined to the band; f down its inner side on met1;
    # pd on the upper bar and wake on the lower
    place core_switch_p $uswitch $yp
    place core_switch_n $uswitch $yn
    foreach y [list $yp $yn] size [list $switch_p $switch_n] toward {1 -1} {
        set w [finger $size]
        set off [expr {[length $size] / 2 + 0.145}]
        via1 [expr {$uswitch + $off - 0.13}] [expr {$y - $toward * 0.2}] [expr {$uswitch + $off + 0.13}] [expr {$y - $toward * ($w / 2 - 0.05)}]
        r m1 [expr {$uswitch - 1.2}] [expr {$y - $w / 2 + 0.2}] [expr {$uswitch - $off + 0.115}] [expr {$y + $w / 2 - 0.2}]
        foreach sign {1 -1} {
            r m1 [expr {$uswitch - 0.145}] [expr {$y + $sign * ($w / 2 + 0.16)}] $barswitch [expr {$y + $sign * ($w / 2 + 0.435)}]
        }
        tie $uswitch $y $size $toward
    }
    r m2 [expr {$uswitch - 0.35}] [expr {$yn + 0.15}] [expr {$uswitch + 0.45}] [expr {$yp - 0.15}]
    r m2 $u0 $b0 $uswitch $b1
    r m1 [expr {$uswitch - 1.2}] $yd [expr {$uswitch - 0.92}] [expr {$yp + [finger $switch_p] / 2 - 0.2}]
    bar $barswitch [expr {$yp + [finger $switch_p] / 2 + 0.435}] $b1
    bar $barswitch [expr {$yn + [finger $switch_n] / 2 + 0.435}] [expr {$yn - [finger $switch_n] / 2 - 0.435}]

    # wake inverter, its output across to the switch's lower bar, its bar joined to the upper one
    # between the rows and fed with pd from the met4 line along the bottom edge
    place core_wake_p $uwake $yp
    place core_wake_n $uwake $yn
    single $uwake $yp $wake_p 1 $yn $barwake
    single $uwake $yn $wake_n -1 $yp $barwake
    r m2 [expr {$barswitch - 0.15}] [expr {$yn + 0.3}] [expr {$uwake + 0.35}] [expr {$yn + 0.8}]
    feed $barswitch [expr {$yn + 0.3}] [expr {$yn + 0.8}]
    r m1 $barswitch $b1 $barwake [expr {$b1 + 0.3}]
    bar $barwake [expr {$yp + [finger $wake_p] / 2 + 0.435}] [expr {$low - 1.75}]
    via1 [expr {$barwake - 0.15}] [expr {$low - 1.75}] [expr {$barwake + 0.15}] [expr {$low - 1.45}]
    r m2 [expr {$barwake - 0.2}] [expr {$low - 2.4}] [expr {$barwake + 0.2}] [expr {$low - 1.4}]
    r m3c [expr {$barwake - 0.2}] [expr {$low - 2.4}] [expr {$barwake + 0.2}] [expr {$low - 2.0}]
    r m3 [expr {$barwake - 0.3}] $bottom [expr {$barwake + 0.3}] [expr {$low - 1.95}]
    r via3 [expr {$barwake - 0.2}] [expr {$bottom + 0.2}] [expr {$barwake + 0.2}] [expr {$bottom + 0.6}]

    # clamp: gate strapped in from the wake inverter's bar, drain up to g's met3, source to vss
    place core_clamp_n $uclamp $yn
    single $uclamp $yn $clamp_n -1 [expr {$yn + 1.05}] $barwake
    r m3c [expr {$uclamp - 0.2}] [expr {$yn + 0.65}] [expr {$uclamp + 0.2}] [expr {$yn + 1.05}]

    # the vdd_drv rail out over the sleep devices, and their well joined to the drivers'
    r m2 [expr {$u0 + $r0}] [lindex $drv 0] [expr {$uwake + [column wake] + 0.5}] [lindex $drv 1]
    set top [expr {[finger $switch_p] / 2 + 1.095}]
    r nwell [expr {$u0 + $r0}] [expr {$yp - $top}] [expr {$uwake + [column wake] + 0.18}] [expr {$yp + $top}]

    # feedback resistor from g (top) to f (bottom), its substrate tie on the vss rail
    place core_res $ures $yres
    r m1 $ures $yg [expr {$ustack + 0.2}] [expr {$yg + 0.3}]
    bar $bar0 [expr {$yp + [finger $inv_p] / 2 + 0.435}] [expr {$yn - [finger $inv_n] / 2 - 0.435}]
    r m1 [expr {$uswitch - 1.2}] $yd $ures [expr {$yd + 0.3}]
    via1 [expr {$ures - 0.55}] [expr {$yd - 2.125}] [expr {$ures + 0.55}] [expr {$yd - 1.865}]

    # input capacitor, bottom plate to g, top plate up to the input pin; g crosses the sleep
    # devices on met3 from the inverter's gate bar
    place core_cap $ucap $ycap
    via1 [expr {$bar0 - 0.15}] [expr {$yn + 0.55}] [expr {$bar0 + 0.15}] [expr {$yn + 0.85}]
    r m2 [expr {$bar0 - 0.2}] [expr {$yn + 0.5}] [expr {$bar0 + 0.2}] [expr {$yn + 1.55}]
    r m3c [expr {$bar0 - 0.2}] [expr {$yn + 1.05}] [expr {$bar0 + 0.2}] [expr {$yn + 1.45}]
    via1 [expr {$ustack - 0.15}] $yg [expr {$ustack + 0.15}] [expr {$yg + 0.3}]
    r m2 [expr {$ustack - 0.2}] [expr {$yg - 0.05}] [expr {$ustack + 0.2}] [expr {$yg + 1.0}]
    r m3c [expr {$ustack - 0.2}] [expr {$yg + 0.5}] [expr {$ustack + 0.2}] [expr {$yg + 0.9}]
    r m3 [expr {$bar0 - 0.3}] [expr {$yn + 0.5}] $ucap [expr {$yg + 1.0}]
    r m4 [expr {$ucap - 1.5}] [expr {$ycap + 4.0}] [expr {$ucap + 1.5}] [lindex $drv 1]

    # stage output down to the bottom edge
    r m3c $uout -2.5 [expr {$uout + 1.8}] -1.0
    r m3 [expr {$uout - 0.1}] [lindex $::vss 1] [expr {$uout + 1.9}] -0.9

    # the drivers' via2 onto the vdd_drv rail, and the wells
    r m3c [expr {$u4 - $r4 + 0.3}] [expr {[lindex $drv 0] + 0.6}] [expr {$u0 + $r0 - 0.3}] [expr {[lindex $drv 1] - 0.6}]
    set top [expr {max([finger $inv_p], [finger $nand_p], [finger $taper1_p], [finger $taper2_p]) / 2 + 1.095}]
    r nwell [expr {$u4 - $r4 - 0.18}] [expr {$yp - $top}] [expr {$u0 + $r0 + 0.18}] [expr {$yp + $top}]
    set top [expr {[finger $stage_p] / 2 + 1.095}]
    r nwell 0 [expr {$yp - $top}] [expr {$u5 + [column stage] + 0.18}] [expr {$yp + $top}]
}

# both branches, then the supplies and pins across the centre line
branch -1
branch 1
set ::side 1
# a pin on the core's edge; each pin's layer and width along the edge go to outphase_core.pins
set pins {}
proc pin {name layer u0 y0 u1 y1} {
    r $layer $u0 $y0 $u1 $y1
    label $name c $layer
    lappend ::pins [format "%s %s %.3f" $name $layer [expr {abs($u1 - $u0)}]]
}
lassign $drv top0 top1
lassign $vss bottom0 bottom1

# vdd_drv: the rail from the outer edge of branch A to that of branch B, and its pin at the centre
r m2 -[expr {$u0 + $r0 + 0.5}] $top0 [expr {$u0 + $r0 + 0.5}] $top1
set half [expr {$drv_pin / 2}]
r m3c -$half [expr {$top0 + 0.3}] $half [expr {$top1 - 0.3}]
pin vdd_drv m3 -$half $top0 $half $top1

# vdd_pa: a plate of met3 over both stages, which reaches the top edge as a pin over each stage
set xpa [expr {$u5 + [span $stage_p] + 0.13}]
set ypa [expr {$yp + [finger $stage_p] / 2 + 1.0}]
r m3 -$xpa $ypa $xpa [expr {$top0 - 0.4}]
foreach side {-1 1} {
    set ::side $side
    r m3 [expr {$half + 0.4}] $ypa $xpa $top0
    pin vdd_pa m3 [expr {$half + 0.4}] $top0 $xpa $top1
}
set ::side 1

# vss: the rail along the bottom edge, and its pin between the two stage outputs
r m2 -$edge $bottom0 $edge $bottom1
pin vss m2 -[expr {$uout - 0.5}] $bottom1 [expr {$uout - 0.5}] $bottom0

# pd: a line of met4 over the vss rail to both branches' sleep devices, its pin at the centre
r m4 -[expr {$barwake + 0.3}] $bottom1 [expr {$barwake + 0.3}] [expr {$bottom1 + 0.8}]
pin pd m4 -0.5 $bottom1 0.5 [expr {$bottom1 + 0.8}]

pin ina m4 [expr {-$ucap - 1.5}] [expr {$top1 - 1.0}] [expr {-$ucap + 1.5}] $top1
pin inb m4 [expr {$ucap - 1.5}] [expr {$top1 - 1.0}] [expr {$ucap + 1.5}] $top1
pin en_a m3 [expr {-$bar2 - 0.3}] $bottom1 [expr {-$bar2 + 0.3}] [expr {$bottom1 + 1.0}]
pin en_b m3 [expr {$bar2 - 0.3}] $bottom1 [expr {$bar2 + 0.3}] [expr {$bottom1 + 1.0}]
pin pa_a m3 [expr {-$uout - 1.9}] $bottom1 [expr {-$uout + 0.1}] [expr {$bottom1 + 1.0}]
pin pa_b m3 [expr {$uout - 0.1}] $bottom1 [expr {$uout + 1.9}] [expr {$bottom1 + 1.0}]

set f [open outphase_core.pins w]
puts $f [join $pins \n]
close $f
select top cell
gds write outphase_core.gds
quit -noprompt
