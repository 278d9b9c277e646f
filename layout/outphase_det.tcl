# outphase_det: the input resistor, gate resistor and bias capacitor down the left edge, the divider
# in two rows over the vss rail, and the square-law row under the mirror row against the vdd_a rail

# rails and rows (y of the centre lines), and the cell's extent; the rails of met2 are 1.5 um,
# because vdd_a carries under 0.4 mA for this cell and the bias cell together at ff_cold
set height 27.5
set width 53.0
set rail 1.5
set ycp 5.0
set ycs 11.6
set gatebus {7.95 8.75}
set filtbus {14.6 15.4}
set testbus {19.35 19.95}

# the square-law row and the mirror row share their centre line, where fold runs straight up;
# each row is finger width, length and count
set xn 28.0
set yn 17.6
set yp 22.6
set nrow {1 1 14}
set prow {2.5 0.5 16}

# divider units, five of CP under four of CS, each row starting at the column's left edge; the
# pitch is the kit's own array pitch, which keeps each unit's capm 1.34 um from the next plate
set unit 5
set ucol 13.5
set upitch 8.06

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

# via1 in its own metal1 pad, because Magic wants 0.03 um of metal1 around the via on every side;
# keep its edges on the 5 nm grid, since a via1 snapped down to 0.255 um gets no cut in the GDS
proc via1 {x0 y0 x1 y1} {
    r m1 [expr {$x0 - 0.03}] [expr {$y0 - 0.03}] [expr {$x1 + 0.03}] [expr {$y1 + 0.03}]
    r m2c $x0 $y0 $x1 $y1
}

# a stack from metal1 up to metal3 or metal4, each via a step of dx dy from the one below, because
# Magic cannot paint one contact over another
proc stack {x y top dx dy} {
    set n [expr {$top eq "m4" ? 2 : 1}]
    set x1 [expr {$x + $n * $dx}]
    set y1 [expr {$y + $n * $dy}]
    r m2 [expr {min($x, $x + $dx) - 0.2}] [expr {min($y, $y + $dy) - 0.2}] \
        [expr {max($x, $x + $dx) + 0.2}] [expr {max($y, $y + $dy) + 0.2}]
    r m3 [expr {min($x + $dx, $x1) - 0.2}] [expr {min($y + $dy, $y1) - 0.2}] \
        [expr {max($x + $dx, $x1) + 0.2}] [expr {max($y + $dy, $y1) + 0.2}]
    via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m3c [expr {$x + $dx - 0.2}] [expr {$y + $dy - 0.2}] [expr {$x + $dx + 0.2}] [expr {$y + $dy + 0.2}]
    if {$top eq "m4"} {
        r via3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
    }
}

# finger geometry of the kit's procedures for a row {w l nf}
proc pitch {row} {expr {[lindex $row 1] + 0.29}}
proc column {row x k} {expr {$x - [lindex $row 2] * [pitch $row] / 2.0 + $k * [pitch $row]}}
proc finger {row x j} {expr {[column $row $x $j] - [pitch $row] / 2.0}}

# device cells
proc fet {name type row tie} {
    load $name -silent
    box values 0 0 0 0
    lassign $row w l nf
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 1 $tie 100]]
}
fet det_nrow nfet_01v8 $nrow viagb
fet det_prow pfet_01v8_lvt $prow viagt
foreach {name side} [list det_unit $unit det_big 10] {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
}
load det_rf -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_2p85_draw [dict merge [sky130::sky130_fd_pr__res_high_po_2p85_defaults] \
    [list w 2.85 l 1.46]]
load det_rg -silent
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p69_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
    [list w 0.69 l 9.49]]

load outphase_det -silent

# rails
r m2 0 0 $width $rail
r m2 0 [expr {$height - $rail}] $width $height

# divider: CP's bottom plates drop onto the vss rail, CP's tops and CS's bottoms meet on the
# gate bus of metal4 between the rows, and CS's tops on the filt bus above
lassign $gatebus g0 g1
lassign $filtbus f0 f1
for {set k 0} {$k < 5} {incr k} {
    set cx [expr {$ucol + 3.43 + $k * $upitch}]
    place det_unit $cx $ycp
    r m3 [expr {$cx - 3.0}] 0.3 [expr {$cx + 2.5}] [expr {$ycp - 2.6}]
    r m3c [expr {$cx - 2.8}] 0.5 [expr {$cx + 2.3}] 1.0
    r m4 [expr {$cx - 1.0}] [expr {$ycp + 2.2}] [expr {$cx + 0.5}] $g1
}
for {set k 0} {$k < 4} {incr k} {
    set cx [expr {$ucol + 3.43 + ($k + 0.5) * $upitch}]
    place det_unit $cx $ycs
    r m4 [expr {$cx + 2.93}] $g0 [expr {$cx + 3.41}] [expr {$ycs - 2.5}]
    r m4 [expr {$cx - 1.0}] [expr {$ycs + 2.2}] [expr {$cx + 0.5}] $f1
}
r m4 [expr {$ucol + 2.0}] $g0 [expr {$ucol + 3.43 + 4 * $upitch + 0.5}] $g1
r m4 6.0 $f0 [expr {$ucol + 3.43 + 3.5 * $upitch + 0.5}] $f1

# bias capacitor, its bottom plate on the vss rail and its top plate up to vb_det
place det_big 6.43 6.8
r m3 1.0 0.3 11.5 1.7
r m3c 1.2 0.5 11.3 1.0

# gate resistor: vb_det at its lower end, gate at its upper end, which crosses to CS on metal3
# down the channel between the left column and the divider
place det_rg 1.6 19.6
stack 1.6 14.4 m4 0 -0.5
r m4 1.0 11.0 2.2 13.7
stack 1.6 25.1 m3 0 -0.5
r m3 1.3 24.3 12.9 24.9
r m3 12.3 13.2 12.9 24.9
r m3 12.3 13.2 [expr {$ucol + 4.15}] 13.8

# input resistor: rfout at its upper end, filt at its lower end down to the filt bus
place det_rf 6.5 20.5
via1 6.37 22.7 6.63 22.96
r m2 0 22.6 6.7 23.1
stack 6.5 19.3 m4 0 -0.5
r m4 6.0 $f0 7.0 18.6

# square-law row: ML's fingers on either side of M1's two at the centre, one diffusion, sources
# down to the ring and its vss block, ML's drains and gates up to the test bus, M1's drain up as
# fold and its gate down on metal3 to CS's bottom plate below
place det_nrow $xn $yn
lassign $nrow w l nf
lassign $testbus t0 t1
for {set k 0} {$k <= $nf} {incr k} {
    set x [column $nrow $xn $k]
    via1 [expr {$x - 0.13}] [expr {$yn - 0.13}] [expr {$x + 0.13}] [expr {$yn + 0.13}]
    if {$k % 2 == 0} {
        r m2 [expr {$x - 0.13}] [expr {$yn - 1.46}] [expr {$x + 0.13}] [expr {$yn + 0.16}]
    } elseif {$k != $nf / 2} {
        r m2 [expr {$x - 0.13}] [expr {$yn - 0.16}] [expr {$x + 0.13}] $t1
        via1 [expr {$x - 0.13}] [expr {$yn + $w / 2.0 + 0.19}] [expr {$x + 0.13}] [expr {$yn + $w / 2.0 + 0.45}]
    }
}
set middle [expr {$nf / 2}]
foreach {first last} [list 1 [expr {$middle - 1}] [expr {$middle + 2}] $nf] {
    r m1 [expr {[finger $nrow $xn $first] - 0.48}] [expr {$yn + $w / 2.0 + 0.16}] \
        [expr {[finger $nrow $xn $last] + 0.48}] [expr {$yn + $w / 2.0 + 0.39}]
}
r m1 [expr {$xn - 1.125}] [expr {$yn - $w / 2.0 - 0.39}] [expr {$xn + 1.125}] [expr {$yn - $w / 2.0 - 0.16}]
stack $xn [expr {$yn - $w / 2.0 - 0.32}] m3 0.55 0
r m3 [expr {$xn + 0.25}] [expr {$ycs + 2.55}] [expr {$xn + 0.85}] [expr {$yn - $w / 2.0 - 0.12}]
via1 [expr {$xn - 9.4}] [expr {$yn - $w / 2.0 - 0.96}] [expr {$xn + 9.4}] [expr {$yn - $w / 2.0 - 0.7}]
r m2 [expr {$xn - 9.6}] 15.6 [expr {$xn + 9.6}] [expr {$yn - $w / 2.0 - 0.67}]
r m2 13.0 15.6 [expr {$xn - 9.6}] [expr {$yn - $w / 2.0 - 0.67}]
r m2 13.0 0 13.6 16.43

# mirror row: MP1's two fingers on the centre drain, MP2's fourteen on either side, sources up
# to the ring and the vdd_a rail, drains down to the test bus, and the gate strap along the
# bottom, joined to fold at the centre and run out to CF on the right
place det_prow $xn $yp
lassign $prow w l nf
for {set k 0} {$k <= $nf} {incr k} {
    set x [column $prow $xn $k]
    via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
    if {$k % 2} {
        r m2 [expr {$x - 0.13}] [expr {$yp - 0.16}] [expr {$x + 0.13}] [expr {$yp + $w / 2.0 + 0.7}]
    } elseif {$k != $nf / 2} {
        r m2 [expr {$x - 0.13}] $t0 [expr {$x + 0.13}] [expr {$yp + 0.16}]
    }
}
via1 [expr {$xn - 6.7}] [expr {$yp + $w / 2.0 + 0.7}] [expr {$xn + 6.7}] [expr {$yp + $w / 2.0 + 0.96}]
r m2 [expr {$xn - 6.9}] [expr {$yp + $w / 2.0 + 0.67}] [expr {$xn + 6.9}] [expr {$height - $rail}]
r m1 [expr {[finger $prow $xn 1] - 0.23}] [expr {$yp - $w / 2.0 - 0.435}] [expr {$xn + 7.65}] [expr {$yp - $w / 2.0 - 0.205}]
via1 [expr {$xn - 0.13}] [expr {$yp - $w / 2.0 - 0.45}] [expr {$xn + 0.13}] [expr {$yp - $w / 2.0 - 0.19}]
r m2 [expr {$xn - 0.13}] [expr {$yn - 0.16}] [expr {$xn + 0.13}] [expr {$yp + 0.16}]

# test bus: metal2 on either side of fold, metal3 across it and up to the top edge
r m2 [expr {$xn - 8.0}] $t0 [expr {$xn - 0.5}] $t1
r m2 [expr {$xn + 0.5}] $t0 [expr {$xn + 8.0}] $t1
r m3 [expr {$xn - 8.0}] $t0 [expr {$xn + 8.0}] $t1
foreach x [list -7.6 -1.1 1.1 7.6] {
    r m3c [expr {$xn + $x - 0.2}] [expr {$t0 + 0.1}] [expr {$xn + $x + 0.2}] [expr {$t1 - 0.1}]
}
r m3 [expr {$xn - 8.0}] $t0 [expr {$xn - 7.4}] $height

# fold capacitor on the right, its top plate up to the vdd_a rail
place det_big 44.43 20.7
stack [expr {$xn + 7.45}] [expr {$yp - $w / 2.0 - 0.32}] m3 0.5 0
r m3 [expr {$xn + 7.15}] [expr {$yp - $w / 2.0 - 0.62}] 38.6 [expr {$yp - $w / 2.0 - 0.02}]
r m4 40.0 25.0 47.0 $height
r m3 40.0 27.05 47.0 $height
r via3 40.3 27.07 43.0 27.47
r m3c 44.0 27.07 46.7 27.47

# pins on the cell's edge; each pin's layer and width along the edge go to outphase_det.pins
set pins {}
proc pin {name layer x0 y0 x1 y1 along} {
    r $layer $x0 $y0 $x1 $y1
    label $name c $layer
    lappend ::pins [format "%s %s %.3f" $name $layer $along]
}
pin rfout m2 0 22.6 1.0 23.1 0.5
pin vb_det m4 0 12.6 2.2 13.7 1.1
pin test m3 [expr {$xn - 8.0}] [expr {$height - 1.0}] [expr {$xn - 7.4}] $height 0.6
pin vdd_a m2 0 [expr {$height - $rail}] $width $height $width
pin vss m2 0 0 $width $rail $width

set f [open outphase_det.pins w]
puts $f [join $pins \n]
close $f
select top cell
gds write outphase_det.gds
quit -noprompt
