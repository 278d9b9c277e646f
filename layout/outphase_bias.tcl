# outphase_bias: the enable and sleep logic in columns on the left, p devices above n devices with
# their signal band between the rows, the bias devices beside them and the resistor bank on the
# right, every resistor segment upright and side by side

# device sizes from the schematic: finger width, fingers, and l where it is not 0.15 um
set sizes {
    wake_p 0.84 1   wake_n 0.42 1
    drv_p 1.68 1    drv_n 0.84 1
    nand_p 0.84 1   nand_n 0.84 1
    buf_p 1.68 1    buf_n 0.84 1
    head_p 4 2      clamp_n 0.42 1
}
set ztc_n {1 1 1}
set replica_n {1 4 1}

# resistor segments, upright: name, width, length and count of each resistor, left to right
set resistors {
    r2 0.35 14.07 10
    r1 0.69 13.71 6
    ra 0.69 14.06 6
    rb 0.69 14.68 1
}

# rails of met2 along the bottom (vss) and top (vdd_a) edges; the cell draws about 0.1 mA, so
# 1 um carries it many times over
set vss_rail {0 1.0}
set vdd_rail {24.2 25.2}

# n devices hang from the top edge of their diffusion, p devices stand on the bottom edge of theirs
set ntop 4.2
set pbottom 10.5

# levels in the band between the rows: the inputs' feeds, pd, wake and the outputs in the logic,
# vb_det, ztc, tap and vdd_bias over the bias devices and the bank
set levels {5.5 6.4 7.3 8.2}

# bottom of the resistor rings
set bank 4.24

snap internal

proc um {value} {format %.3fum $value}
proc r {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# finger geometry of the kit's procedures
proc length {size} {expr {[llength $size] > 2 ? [lindex $size 2] : 0.15}}
proc pitch {size} {expr {[lindex $size 1] == 1 || [length $size] > 0.15 ? [length $size] + 0.29 : 0.48}}
proc finger {size} {expr {double([lindex $size 0])}}
proc span {size} {expr {[lindex $size 1] * [pitch $size] / 2.0}}
proc ring {size} {expr {[span $size] + 0.655}}

proc fet {name type size} {
    load $name -silent
    box values 0 0 0 0
    set tie [expr {$type eq "pfet" ? "viagt" : "viagb"}]
    set values [list w [finger $size] l [length $size] nf [lindex $size 1] guard 1 $tie 100]
    sky130::sky130_fd_pr__${type}_01v8_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] $values]
}
foreach {name width fingers} $sizes {
    set $name [list $width $fingers]
    fet bias_$name [expr {[string match *_p $name] ? "pfet" : "nfet"}] [set $name]
}
fet bias_ztc_n nfet $ztc_n
fet bias_replica_n nfet $replica_n

foreach {name w l count} $resistors {
    load bias_$name -silent
    box values 0 0 0 0
    set kind [expr {$w < 0.5 ? "0p35" : "0p69"}]
    sky130::sky130_fd_pr__res_high_po_${kind}_draw [dict merge [sky130::sky130_fd_pr__res_high_po_${kind}_defaults] \
        [list w $w l $l nx $count viagb 100]]
}

load outphase_bias -silent

# via1 in its own metal1 pad, via2 with its metal on both sides
proc via1 {x0 y0 x1 y1} {
    r m1 [expr {min($x0, $x1) - 0.03}] [expr {min($y0, $y1) - 0.03}] [expr {max($x0, $x1) + 0.03}] [expr {max($y0, $y1) + 0.03}]
    r m2c $x0 $y0 $x1 $y1
}
proc via2 {x y} {
    r m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m3c [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    r m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# a gate bar fed from a band level: metal3 down through via2 and via1 onto the bar's metal1
proc feed {x y} {
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
}

# m2 strip over a source or drain column from y0 to y1
proc strip {x y0 y1} {
    r m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# ring tie of a device to its rail: toward +1 for the vdd_a rail above, -1 for vss below
proc rail {toward} {
    expr {$toward > 0 ? [lindex $::vdd_rail 0] : [lindex $::vss_rail 1]}
}
proc tie {x y size toward} {
    set w [finger $size]
    set h [span $size]
    r m2 [expr {$x - $h - 0.13}] [expr {$y + $toward * ($w / 2 + 0.6)}] [expr {$x + $h + 0.13}] [rail $toward]
    via1 [expr {$x - $h}] [expr {$y + $toward * ($w / 2 + 0.70)}] [expr {$x + $h}] [expr {$y + $toward * ($w / 2 + 0.96)}]
}

# gate straps on both sides of a device, across every finger, out to the bar at xbar
proc gates {x y size xbar} {
    set w [finger $size]
    set last [expr {$x + [span $size] - [pitch $size] / 2 + 0.145}]
    foreach sign {1 -1} {
        r m1 $xbar [expr {$y + $sign * ($w / 2 + 0.16)}] $last [expr {$y + $sign * ($w / 2 + 0.435)}]
    }
}

# a device of one finger: a via across the middle of each column; the left column is the
# source, tied to the rail unless it carries a signal, and the right column the drain, whose
# strip runs to end
proc single {x y size toward end xbar {grounded 1}} {
    set offset [expr {[pitch $size] / 2}]
    foreach column [list [expr {$x - $offset}] [expr {$x + $offset}]] {
        r m1 [expr {$column - 0.13}] [expr {$y - 0.16}] [expr {$column + 0.13}] [expr {$y + 0.16}]
        r m2c [expr {$column - 0.13}] [expr {$y - 0.13}] [expr {$column + 0.13}] [expr {$y + 0.13}]
    }
    set w [finger $size]
    if {$grounded} {
        strip [expr {$x - $offset}] [expr {$y - $toward * 0.16}] [expr {$y + $toward * ($w / 2 + 0.7)}]
    }
    strip [expr {$x + $offset}] [expr {$y + $toward * 0.16}] $end
    tie $x $y $size $toward
    gates $x $y $size $xbar
}

# gate bar of a column
proc bar {x top bottom} {
    r m1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] $bottom
}

# device centres in their rows
proc ycentre {size type} {
    expr {$type eq "p" ? $::pbottom + [finger $size] / 2 : $::ntop - [finger $size] / 2}
}

# columns from the left: each gate bar 0.45 um outside its ring, 0.3 um clear of the last ring
lassign $levels l1 l2 l3 l4
set columns {
    wake  wake_p  wake_n
    drv   drv_p   drv_n
    a3    nand_p  nand_n
    a1    nand_p  nand_n
    a2    buf_p   buf_n
    b3    nand_p  nand_n
    b1    nand_p  nand_n
    b2    buf_p   buf_n
    head  head_p  clamp_n
    ztc   {}      ztc_n
    rep   {}      replica_n
}
set edge 0.3
foreach {column p n} $columns {
    set half [tcl::mathfunc::max {*}[lmap size [list $p $n] {expr {$size eq "" ? 0 : [ring [set $size]]}}]]
    set bar($column) [expr {$edge + 0.3}]
    set x($column) [expr {$bar($column) + 0.6 + $half}]
    set edge [expr {$x($column) + $half + 0.3}]
}

# logic columns: the wake inverter, pd_drv's buffer, then for each enable the nand of wake (3)
# and the enable (1), and the buffer (2)
foreach {column p n} [lrange $columns 0 23] {
    set yp [ycentre [set $p] p]
    set yn [ycentre [set $n] n]
    place bias_$p $x($column) $yp
    place bias_$n $x($column) $yn
    set yp_$column $yp
    set yn_$column $yn
    bar $bar($column) [expr {$yp + [finger [set $p]] / 2 + 0.435}] [expr {$yn - [finger [set $n]] / 2 - 0.435}]
}
foreach column {wake drv a2 b2} p {wake_p drv_p buf_p buf_p} n {wake_n drv_n buf_n buf_n} {
    single $x($column) [set yp_$column] [set $p] 1 [set yn_$column] $bar($column)
    single $x($column) [set yn_$column] [set $n] -1 [set yp_$column] $bar($column)
}

# nand: both pfets drive en_x_b, the nfets are in series through nx, wake's nfet at vss
set eab [expr {$l4 - 0.35}]
foreach side {a b} {
    set c3 ${side}3
    set c1 ${side}1
    set c2 ${side}2
    single $x($c3) [set yp_$c3] $nand_p 1 [expr {$eab - 0.13}] $bar($c3)
    single $x($c1) [set yp_$c1] $nand_p 1 [set yn_$c1] $bar($c1)
    single $x($c3) [set yn_$c3] $nand_n -1 [expr {[set yn_$c3] + 0.16}] $bar($c3)
    single $x($c1) [set yn_$c1] $nand_n -1 [set yp_$c1] $bar($c1) 0
    set offset [expr {[pitch $nand_n] / 2}]
    r m2 [expr {$x($c3) + $offset - 0.13}] [expr {[set yn_$c3] - 0.13}] [expr {$x($c1) - $offset + 0.16}] [expr {[set yn_$c1] + 0.13}]
    r m2 [expr {$x($c3) + $offset - 0.13}] [expr {$eab - 0.13}] [expr {$bar($c2) + 0.16}] [expr {$eab + 0.13}]
    via1 [expr {$bar($c2) - 0.13}] [expr {$eab - 0.13}] [expr {$bar($c2) + 0.13}] [expr {$eab + 0.13}]
}

# wake from its inverter's output to the gate bars of pd_drv's buffer and both nands
set offset [expr {[pitch $wake_n] / 2}]
via2 [expr {$x(wake) + $offset}] $l3
r m3 [expr {$x(wake) + $offset - 0.3}] [expr {$l3 - 0.3}] [expr {$bar(b3) + 0.3}] [expr {$l3 + 0.3}]
foreach column {drv a3 b3} {
    feed $bar($column) $l3
}

# pd along the band from the wake inverter's bar to the header's
r m3 [expr {$bar(wake) - 0.3}] [expr {$l2 - 0.3}] [expr {$bar(head) + 0.3}] [expr {$l2 + 0.3}]
feed $bar(wake) $l2
feed $bar(head) $l2

# inputs from the bottom edge onto their bars, outputs from the band up to the top edge
foreach column {a1 b1} {
    feed $bar($column) $l1
}
foreach column {drv a2 b2} {
    set xo [expr {$x($column) + [pitch $drv_n] / 2}]
    via2 $xo $l4
    r m3 [expr {$xo - 0.3}] $l4 [expr {$xo + 0.3}] [lindex $vdd_rail 1]
}

# header and clamp, both gated by pd: the header's sources to vdd_a, its drain (vdd_bias) down
# to the band; the clamp's drain (vb_det) up to the band
set yh [ycentre $head_p p]
set yc [ycentre $clamp_n n]
place bias_head_p $x(head) $yh
place bias_clamp_n $x(head) $yc
bar $bar(head) [expr {$yh + [finger $head_p] / 2 + 0.435}] [expr {$yc - [finger $clamp_n] / 2 - 0.435}]
set first [expr {$x(head) - [span $head_p]}]
set step [pitch $head_p]
set w [finger $head_p]
for {set i 0} {$i <= 2} {incr i} {
    set sign [expr {$i % 2 ? -1 : 1}]
    set xc [expr {$first + $i * $step}]
    via1 [expr {$xc - 0.13}] [expr {$yh + $sign * 0.2}] [expr {$xc + 0.13}] [expr {$yh + $sign * ($w / 2 - 0.05)}]
}
set h [span $head_p]
r m2 [expr {$x(head) - $h - 0.13}] [expr {$yh + 0.15}] [expr {$x(head) + $h + 0.13}] [lindex $vdd_rail 0]
via1 [expr {$x(head) - $h}] [expr {$yh + $w / 2 + 0.70}] [expr {$x(head) + $h}] [expr {$yh + $w / 2 + 0.96}]
gates $x(head) $yh $head_p $bar(head)
strip $x(head) [expr {$l4 - 0.2}] [expr {$yh - 0.15}]
via2 $x(head) $l4
single $x(head) $yc $clamp_n -1 $l1 $bar(head)
via2 [expr {$x(head) + [pitch $clamp_n] / 2}] $l1

# ztc diode: drain and gate bar both on the ztc level
set yz [ycentre $ztc_n n]
place bias_ztc_n $x(ztc) $yz
bar $bar(ztc) [expr {$l2 + 0.2}] [expr {$yz - [finger $ztc_n] / 2 - 0.435}]
single $x(ztc) $yz $ztc_n -1 $l2 $bar(ztc)
via2 [expr {$x(ztc) + [pitch $ztc_n] / 2}] $l2
feed $bar(ztc) $l2

# replica: each column rises on its own strip, the sources (tap) to the tap level and the drains
# (vb_det) to the vb_det level, where the tracks join them; its gate bar on vb_det
set yr [ycentre $replica_n n]
place bias_replica_n $x(rep) $yr
set first [expr {$x(rep) - [span $replica_n]}]
set step [pitch $replica_n]
set w [finger $replica_n]
for {set i 0} {$i <= 4} {incr i} {
    set xc [expr {$first + $i * $step}]
    set level [expr {$i % 2 ? $l1 : $l3}]
    r m1 [expr {$xc - 0.13}] [expr {$yr - 0.16}] [expr {$xc + 0.13}] [expr {$yr + 0.16}]
    r m2c [expr {$xc - 0.13}] [expr {$yr - 0.13}] [expr {$xc + 0.13}] [expr {$yr + 0.13}]
    strip $xc [expr {$yr - 0.16}] [expr {$level + 0.2}]
    via2 $xc $level
}
tie $x(rep) $yr $replica_n -1
gates $x(rep) $yr $replica_n $bar(rep)
bar $bar(rep) [expr {$l1 + 0.2}] [expr {$yr - $w / 2 - 0.435}]
feed $bar(rep) $l1

# one well under the whole p row
set top [expr {$pbottom + [finger $head_p] + 1.3}]
r nwell [expr {$x(wake) - [ring $wake_p] - 0.2}] [expr {$pbottom - 1.3}] [expr {$x(head) + [ring $head_p] + 0.2}] $top

# resistor bank: one array of segments for each resistor, rings 0.4 um apart, bottom edges
# level; heads joined in metal1 form each chain, and each chain starts at a bottom head
set edge [expr {$edge + 0.5}]
set stripes {}
foreach {name w l count} $resistors {
    set pitch [expr {$w + 0.48}]
    set half [expr {($count - 1) * $pitch / 2 + $w / 2 + 0.65}]
    set xa [expr {$edge + $half}]
    place bias_$name $xa [expr {$bank + $l / 2 + 2.73}]
    for {set k 0} {$k < $count} {incr k} {
        lappend stripes [list $name [expr {$xa + ($k - ($count - 1) / 2.0) * $pitch}] $l]
    }
    set edge [expr {$xa + $half + 0.4}]
}

# head spans: bottom heads from the ring's bottom edge, top heads from each segment's length
set hb0 [expr {$bank + 0.68}]
set hb1 [expr {$bank + 1.2}]
proc top_head {l} {list [expr {$::bank + $l + 4.26}] [expr {$::bank + $l + 4.78}]}
proc head {stripe} {lindex $stripe 1}

# r2 runs right to left from vdd_bias to vb_det, then r1, ra and rb left to right from vdd_bias
# through ztc and tap to vss; a chain's first segment rises from its bottom head
set r2 [lreverse [lsearch -all -inline -index 0 $stripes r2]]
set wide [lsearch -all -inline -index 0 $stripes {r[1ab]}]
foreach chain [list $r2 $wide] {
    for {set k 0} {$k < [llength $chain] - 1} {incr k} {
        set a [lindex $chain $k]
        set b [lindex $chain [expr {$k + 1}]]
        if {$k % 2 == 0} {
            lassign [top_head [lindex $a 2]] t0 t1
            r m1 [head $a] $t0 [head $b] $t1
        } else {
            r m1 [head $a] $hb0 [head $b] $hb1
        }
    }
}
r m1 [head [lindex $r2 0]] $hb0 [head [lindex $wide 0]] $hb1

# chain ends onto their levels: vb_det, ztc, tap and vdd_bias
set ends [list [head [lindex $r2 end]] $l1 [head [lindex $wide 5]] $l2 [head [lindex $wide 11]] $l3 [head [lindex $wide 0]] $l4]
foreach {xh level} $ends {
    via1 [expr {$xh - 0.13}] [expr {$hb0 + 0.06}] [expr {$xh + 0.13}] [expr {$hb0 + 0.32}]
    strip $xh [expr {$hb0 + 0.03}] [expr {$level + 0.2}]
    via2 $xh $level
}
lassign $ends xvb - xztc - xtap - xbias
r m3 [expr {$x(head) + [pitch $clamp_n] / 2 - 0.3}] [expr {$l1 - 0.3}] [expr {$xvb + 0.3}] [expr {$l1 + 0.3}]
r m3 [expr {$bar(ztc) - 0.3}] [expr {$l2 - 0.3}] [expr {$xztc + 0.3}] [expr {$l2 + 0.3}]
r m3 [expr {$first - 0.3}] [expr {$l3 - 0.3}] [expr {$xtap + 0.3}] [expr {$l3 + 0.3}]
r m3 [expr {$x(head) - 0.3}] [expr {$l4 - 0.3}] [expr {$xbias + 0.3}] [expr {$l4 + 0.3}]

# rb's top head (vss) over the bank's right edge and down to the vss rail; the rings' bottom
# ties joined along the bank and dropped onto the rail at both ends
set xl [head [lindex $wide end]]
set right [expr {$edge + 0.2}]
lassign [top_head [lindex $wide end 2]] t0 t1
via1 [expr {$xl - 0.13}] [expr {$t1 - 0.3}] [expr {$xl + 0.13}] [expr {$t1 - 0.04}]
r m2 [expr {$xl - 0.16}] [expr {$t1 - 0.34}] [expr {$right + 0.6}] $t1
r m2 $right [lindex $vss_rail 1] [expr {$right + 0.6}] $t1
set left [expr {[head [lindex $r2 end]] - 0.9}]
r m1 $left [expr {$bank - 0.03}] [expr {$edge - 0.55}] [expr {$bank + 0.2}]
foreach xt [list [expr {$left + 0.3}] [expr {$edge - 0.85}]] {
    via1 [expr {$xt - 0.13}] [expr {$bank - 0.06}] [expr {$xt + 0.13}] [expr {$bank + 0.2}]
    strip $xt [lindex $vss_rail 1] [expr {$bank + 0.23}]
}
set width [expr {$right + 0.6}]

# a pin on the cell's edge; each pin's layer and width along the edge go to outphase_bias.pins
set pins {}
proc pin {name layer x0 y0 x1 y1} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    lappend ::pins [format "%s %s %.3f" $name $layer [expr {abs($x1 - $x0)}]]
}

# supplies along the bottom and top edges
r m2 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
r m2 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
pin vss m2 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
pin vdd_a m2 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

# inputs and vb_det on the bottom edge, the drives on the top edge
set bottom [lindex $vss_rail 0]
set ceiling [lindex $vdd_rail 1]
foreach {name xp level} [list pd $bar(wake) $l2 en_a $bar(a1) $l1 en_b $bar(b1) $l1] {
    r m3 [expr {$xp - 0.3}] $bottom [expr {$xp + 0.3}] $level
    pin $name m3 [expr {$xp - 0.3}] $bottom [expr {$xp + 0.3}] [expr {$bottom + 1.0}]
}
set xv [expr {$x(head) + [ring $clamp_n] + 0.3}]
r m3 [expr {$xv - 0.3}] $bottom [expr {$xv + 0.3}] $l1
pin vb_det m3 [expr {$xv - 0.3}] $bottom [expr {$xv + 0.3}] [expr {$bottom + 1.0}]
foreach {name column} {pd_drv drv en_a_drv a2 en_b_drv b2} {
    set xo [expr {$x($column) + [pitch $drv_n] / 2}]
    pin $name m3 [expr {$xo - 0.3}] [expr {$ceiling - 1.0}] [expr {$xo + 0.3}] $ceiling
}

set f [open outphase_bias.pins w]
puts $f [join $pins \n]
close $f
select top cell
gds write outphase_bias.gds
quit -noprompt
