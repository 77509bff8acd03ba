# PICXO Colpitts core on the sky130 device generators (make layout runs this)

load picxo_colpitts -force
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# generated device with the lower-left corner of its fixed bounding box at x y
proc device {name type x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    eval [list magic::gencell sky130::$type $name] $args
}

# via stack from metal lower to metal upper, centred at x y
proc stack {x y lower upper {size 0.6}} {
    set half [expr {$size / 2.0}]
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $lower} {$level < $upper} {incr level} {
        rect via$level [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# via1 onto a 0.23 um source or drain strip, with the strip widened around it
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.06}] [expr {$x + 0.16}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# li to metal1 contact on a guard ring side that has no metal
proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# guard ring side (metal1) down to the vss sheet on metal3
proc sheet_tie {x1 y1 x2 y2 sheet_x} {
    foreach layer {metal1 metal2} {
        rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via1 via2} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.3}] [expr {$x2 - 0.1}] [expr {$y2 - 0.3}]
    }
    rect metal3 [expr {min($x1, $sheet_x)}] $y1 [expr {max($x2, $sheet_x)}] $y2
}

proc netlabel {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc portlabel {name index layer x1 y1 x2 y2} {
    netlabel $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# Metal goes on the guard rings' left and right sides only. With all four
# sides covered, the generator's corner contacts break the mcon spacing.
set guard {viagl 100 viagr 100}

# Floorplan: Rg runs up the left edge, the drain bypass fills the bottom, and
# the row above it holds the deep n-well island, C1, C2 and the sense array.
# Wiring rows along the top: xg bar, xs and vref, rg8, vctl.
set xg_y1 147.5
set xg_y2 149.5
set xs_y1 149.8
set xs_y2 151.0
set rg8_y1 152.6
set rg8_y2 153.0
set vctl_y1 154.2
set vctl_y2 154.8

# Deep n-well island: M1, xmd, xns1 and xns2 each sit in their own p-well,
# split by n-well strips that join the vdd ring
set island_x1 13.0
set island_y1 128.0
set island_x2 53.32
set island_y2 145.5
set dividers {19.86 26.72 35.45}
set cy 136.75

rect dnwell $island_x1 $island_y1 $island_x2 $island_y2
set ox1 [expr {$island_x1 - 0.5}]
set oy1 [expr {$island_y1 - 0.5}]
set ox2 [expr {$island_x2 + 0.5}]
set oy2 [expr {$island_y2 + 0.5}]
rect nwell $ox1 $oy1 $ox2 [expr {$oy1 + 2.0}]
rect nwell $ox1 [expr {$oy2 - 2.0}] $ox2 $oy2
rect nwell $ox1 $oy1 [expr {$ox1 + 2.0}] $oy2
rect nwell [expr {$ox2 - 2.0}] $oy1 $ox2 $oy2
foreach x $dividers {
    rect nwell $x $oy1 [expr {$x + 1.5}] $oy2
}
foreach {inset layer} {0.7 nsd 0.8 locali 0.915 nsc 0.8 metal1 0.915 mcon} {
    set x1 [expr {$ox1 + $inset}]
    set y1 [expr {$oy1 + $inset}]
    set x2 [expr {$ox2 - $inset}]
    set y2 [expr {$oy2 - $inset}]
    set width [expr {2 * (1.0 - $inset)}]
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}
portlabel vdd 6 metal1 30.0 [expr {$oy2 - 1.2}] 32.0 [expr {$oy2 - 0.8}]

# drain node: M1 drain strap to xmd source strap across the third divider
set drain_x1 [expr {[lindex $dividers 2] + 0.05}]
set drain_x2 [expr {$drain_x1 + 1.4}]

# M1: 20 fingers of 10 um, odd strips drain, even strips source
set m1x 44.385
device m1 sky130_fd_pr__nfet_01v8 [expr {$m1x - 5.97}] [expr {$cy - 5.785}] \
    w 10 l 0.25 nf 20 {*}$guard
rect metal2 $drain_x1 [expr {$cy + 0.6}] [expr {$m1x + 5.0}] [expr {$cy + 4.6}]
rect metal2 [expr {$m1x - 5.6}] [expr {$cy - 4.6}] 56.0 [expr {$cy - 0.6}]
for {set i 0} {$i <= 20} {incr i} {
    set x [expr {$m1x + ($i - 10) * 0.54}]
    if {$i % 2} {
        strip_via $x [expr {$cy + 0.9}] [expr {$cy + 4.3}]
    } else {
        strip_via $x [expr {$cy - 4.3}] [expr {$cy - 0.9}]
    }
}

# M1 p-well tied to its source at the guard ring
strip_via [expr {$m1x + 5.97}] [expr {$cy - 4.3}] [expr {$cy - 0.9}]

# M1 gate: contacts alternate top and bottom, so each row gets a bar and
# both bars rise on one metal3 strap to the xg bar
rect metal1 [expr {$m1x - 4.735}] [expr {$cy + 5.145}] [expr {$m1x + 5.275}] [expr {$cy + 5.405}]
rect metal1 [expr {$m1x - 5.275}] [expr {$cy - 5.405}] [expr {$m1x + 4.735}] [expr {$cy - 5.145}]
foreach side {1 -1} {
    set y [expr {$cy + $side * 5.275}]
    rect via1 [expr {$m1x - 0.13}] [expr {$y - 0.13}] [expr {$m1x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$m1x - 0.3}] [expr {$y - 0.225}] [expr {$m1x + 0.3}] [expr {$y + 0.225}]
    rect via2 [expr {$m1x - 0.14}] [expr {$y - 0.14}] [expr {$m1x + 0.14}] [expr {$y + 0.14}]
}
rect metal3 [expr {$m1x - 0.25}] [expr {$cy - 5.5}] [expr {$m1x + 0.25}] [expr {$xg_y2 - 0.2}]
stack $m1x [expr {$xg_y2 - 1.0}] 3 4

# xmd: gate and drain on xd; source and p-well on the drain node
set mdx 31.835
device md sky130_fd_pr__nfet_01v8_lvt [expr {$mdx - 2.15}] [expr {$cy - 5.785}] \
    w 10 l 0.5 nf 4 {*}$guard
rect metal1 [expr {$mdx - 1.415}] [expr {$cy + 5.145}] [expr {$mdx + 1.415}] [expr {$cy + 5.405}]
rect metal2 [expr {$mdx - 1.2}] [expr {$cy + 0.6}] [expr {$mdx + 1.2}] [expr {$cy + 5.5}]
rect via1 [expr {$mdx - 0.13}] [expr {$cy + 5.145}] [expr {$mdx + 0.13}] [expr {$cy + 5.405}]
rect metal2 [expr {$mdx - 2.0}] [expr {$cy - 4.6}] $drain_x2 [expr {$cy - 0.6}]
for {set i 0} {$i <= 4} {incr i} {
    set x [expr {$mdx + ($i - 2) * 0.79}]
    if {$i % 2} {
        strip_via $x [expr {$cy + 0.9}] [expr {$cy + 4.3}]
    } else {
        strip_via $x [expr {$cy - 4.3}] [expr {$cy - 0.9}]
    }
}
strip_via [expr {$mdx + 2.15}] [expr {$cy - 4.3}] [expr {$cy - 0.9}]
rect metal2 [expr {$mdx - 0.35}] [expr {$cy + 5.0}] [expr {$mdx + 0.35}] 153.5
portlabel xd 3 metal2 [expr {$mdx - 0.35}] 152.5 [expr {$mdx + 0.35}] 153.5

# drain node down to the bypass bar on metal4
rect metal2 $drain_x1 [expr {$cy - 4.6}] $drain_x2 [expr {$cy + 4.6}]
foreach {layer grow} {via2 0 metal3 0.2 via3 0} {
    rect $layer [expr {$drain_x1 + 0.4 - $grow}] [expr {$cy - 3.2 - $grow}] \
        [expr {$drain_x2 - 0.4 + $grow}] [expr {$cy - 2.0 + $grow}]
}
rect metal4 $drain_x1 92.0 $drain_x2 [expr {$cy - 1.8}]
netlabel drain metal2 $drain_x1 [expr {$cy + 1.0}] $drain_x2 [expr {$cy + 2.0}]

# start-up diodes: xns1 drain and gate on vctl, xns2 drain and gate on rg8,
# each source tied to its own p-well ring
set ns1x 17.18
set ns2x 24.04
foreach {name x} [list ns1 $ns1x ns2 $ns2x] {
    device $name sky130_fd_pr__nfet_01v8_lvt [expr {$x - 1.215}] [expr {$cy - 1.785}] \
        w 2 l 1 nf 1 {*}$guard
    rect metal1 [expr {$x + 0.3}] [expr {$cy + 0.8}] [expr {$x + 0.76}] [expr {$cy + 1.39}]
    rect metal1 [expr {$x - 1.2}] [expr {$cy - 1.0}] [expr {$x - 0.53}] [expr {$cy + 0.6}]
}
rect via1 [expr {$ns1x - 1.0}] [expr {$cy - 0.5}] [expr {$ns1x - 0.74}] [expr {$cy + 0.5}]
strip_via [expr {$ns1x + 0.645}] [expr {$cy - 0.8}] [expr {$cy - 0.2}]
rect via1 [expr {$ns2x - 1.0}] [expr {$cy - 0.8}] [expr {$ns2x - 0.74}] [expr {$cy - 0.2}]
strip_via [expr {$ns2x + 0.645}] [expr {$cy - 0.5}] [expr {$cy + 0.5}]

# Rg: ten res_xhigh_po strips side by side, joined alternately at the ends
set rgx 4.475
set rgy 76.145
device rg sky130_fd_pr__res_xhigh_po_0p35 0 0 w 0.35 l 147 nx 10 {*}$guard
proc rg_pad {j} {
    return [expr {$::rgx + ($j - 4.5) * 0.83}]
}
for {set k 1} {$k <= 9} {incr k} {
    set left [expr {[rg_pad [expr {$k - 1}]] - 0.125}]
    set right [expr {[rg_pad $k] + 0.125}]
    if {$k % 2} {
        set y1 [expr {$rgy - 75.4}]
    } else {
        set y1 [expr {$rgy + 74.0}]
    }
    rect metal1 $left $y1 $right [expr {$y1 + 1.4}]
    netlabel rg$k metal1 $left $y1 $right [expr {$y1 + 1.4}]
}

# xg: last Rg strip, M1 gate and C1 top plate on one metal4 bar
set xg_pad [rg_pad 9]
stack $xg_pad 150.7 1 4 0.5
rect metal4 7.8 $xg_y1 72.0 $xg_y2
rect metal4 7.8 $xg_y1 [expr {$xg_pad + 0.25}] 151.0
portlabel xg 1 metal4 20.0 $xg_y1 22.0 $xg_y2

# rg8 from the strips' joint to xns1 source and xns2 drain
set rg8_x [expr {([rg_pad 7] + [rg_pad 8]) / 2.0}]
rect via1 [expr {$rg8_x - 0.13}] 150.6 [expr {$rg8_x + 0.13}] 151.2
rect metal2 [expr {$rg8_x - 0.3}] 150.4 [expr {$rg8_x + 0.3}] $rg8_y2
rect metal2 [expr {$rg8_x - 0.3}] $rg8_y1 [expr {$ns2x + 0.885}] $rg8_y2
rect metal2 [expr {$ns1x - 1.23}] [expr {$cy - 0.6}] [expr {$ns1x - 0.73}] $rg8_y2
rect metal2 [expr {$ns2x + 0.435}] [expr {$cy - 0.6}] [expr {$ns2x + 0.885}] $rg8_y2

# vctl from the first strip over metal3, down the first divider to xns1
# drain and xns2 source
set vctl_x [rg_pad 0]
set vctl_drop [expr {[lindex $dividers 0] + 0.74}]
rect via1 [expr {$vctl_x - 0.13}] 150.0 [expr {$vctl_x + 0.13}] 151.4
rect metal2 [expr {$vctl_x - 0.3}] 149.9 [expr {$vctl_x + 0.3}] $vctl_y2
stack $vctl_x [expr {$vctl_y2 - 0.3}] 2 3
rect metal3 [expr {$vctl_x - 0.3}] $vctl_y1 [expr {$vctl_drop + 0.3}] $vctl_y2
rect metal3 [expr {$vctl_drop - 0.3}] 150.5 [expr {$vctl_drop + 0.3}] $vctl_y2
stack $vctl_drop 150.8 2 3
rect metal2 [expr {$vctl_drop - 0.25}] [expr {$cy - 0.9}] [expr {$vctl_drop + 0.25}] 151.1
rect metal2 [expr {$ns1x + 0.42}] [expr {$cy - 0.9}] [expr {$ns2x - 0.64}] [expr {$cy - 0.1}]
portlabel vctl 4 metal3 1.0 $vctl_y1 3.0 $vctl_y2

# Feedback divider: C1 from xg to xs, C2 from xs to vss. The generator brings
# each unit's bottom plate up to metal4 along its right edge, so C1's edge
# carries xs over to C2's top plates.
set c1_x 56.0
set c1_y 122.0
device c1 sky130_fd_pr__cap_mim_m3_1 $c1_x $c1_y w 20 l 20
rect metal3 [expr {$c1_x - 2.0}] [expr {$cy - 4.6}] [expr {$c1_x + 0.2}] [expr {$cy - 0.6}]
rect via2 [expr {$c1_x - 1.7}] [expr {$cy - 4.3}] [expr {$c1_x - 0.3}] [expr {$cy - 0.9}]
rect metal4 [expr {$c1_x + 4.0}] [expr {$c1_y + 19.9}] 72.0 $xg_y2
portlabel xs 2 metal3 [expr {$c1_x - 2.0}] [expr {$cy - 4.6}] $c1_x [expr {$cy - 0.6}]

set c2_x 80.5
set c2_y 96.5
device c2a sky130_fd_pr__cap_mim_m3_1 $c2_x $c2_y w 23.3 l 23.3
device c2b sky130_fd_pr__cap_mim_m3_1 $c2_x [expr {$c2_y + 25.2}] w 23.3 l 23.3
set c2_x2 [expr {$c2_x + 25.16}]
rect metal4 [expr {$c1_x + 21.36}] 125.0 [expr {$c2_x + 1.0}] 140.0
rect metal4 [expr {$c2_x + 3.5}] [expr {$c2_y + 23.0}] [expr {$c2_x + 19.5}] [expr {$c2_y + 26.0}]
rect metal3 $c2_x [expr {$c2_y + 23.5}] $c2_x2 [expr {$c2_y + 25.4}]
rect metal3 $c2_x 91.0 $c2_x2 [expr {$c2_y + 0.2}]

# xs to the sense array along the top
rect metal4 90.0 [expr {$c2_y + 48.4}] 92.0 [expr {$xs_y2 + 0.2}]
stack 91.0 [expr {($xs_y1 + $xs_y2) / 2.0}] 2 4 1.2

# Drain bypass: twelve 29 um units with their bottom plates on one metal3
# sheet and their top plates joined down each column and along a metal4 bar
set cd_x0 12.0
set cd_pitch_x 32.36
set cd_pitch_y 30.9
for {set col 0} {$col < 4} {incr col} {
    set x [expr {$cd_x0 + $col * $cd_pitch_x}]
    for {set row 0} {$row < 3} {incr row} {
        set y [expr {$row * $cd_pitch_y}]
        device cd$col$row sky130_fd_pr__cap_mim_m3_1 $x $y w 29 l 29
        rect metal4 [expr {$x + 5.0}] [expr {$y + 28.9}] [expr {$x + 24.0}] [expr {$y + 31.4}]
    }
}
rect metal3 $cd_x0 0 [expr {$cd_x0 + 3 * $cd_pitch_x + 30.86}] 91.2
rect metal4 17.0 92.0 [expr {$cd_x0 + 3 * $cd_pitch_x + 24.0}] 94.0
portlabel vss 7 metal3 14.0 40.0 16.0 42.0

# Rg and sense array guard rings to the sheet
sheet_tie 8.7 40.0 9.5 44.0 [expr {$cd_x0 + 0.5}]
sheet_tie 108.6 110.0 109.6 114.0 [expr {$c2_x2 - 0.66}]

# Rs and Rref: 16 res_high_po units in one row, a dummy at each end.
# Rref (R) and Rs (S) interleave about the centre: R S R S R S R R S R S R S R
set sa_x0 109.0
set sa_y0 104.0
set sax [expr {$sa_x0 + 15.445}]
set say [expr {$sa_y0 + 18.945}]
device sa sky130_fd_pr__res_high_po_1p41 $sa_x0 $sa_y0 w 1.41 l 32.6 nx 16 {*}$guard
proc sa_x {j} {
    return [expr {$::sax + ($j - 7.5) * 1.89}]
}
set ring_top [expr {$say + 18.945}]
set ring_bottom [expr {$say - 18.945}]

# via onto the contact pad at one end of unit j, with its metal2 stub
proc sa_pad {j end stub_end} {
    set x [sa_x $j]
    set sign [expr {$end eq "top" ? 1 : -1}]
    set y [expr {$::say + $sign * 17.3}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.75}] [expr {$x + 0.2}] [expr {$y + 0.75}]
    set y [expr {$y - $sign * 0.85}]
    rect metal2 [expr {$x - 0.25}] [expr {min($y, $stub_end)}] [expr {$x + 0.25}] [expr {max($y, $stub_end)}]
}

# one unit end to a metal1 track outside the guard ring
proc sa_stub {j end track_y} {
    set x [sa_x $j]
    sa_pad $j $end [expr {$end eq "top" ? $track_y + 0.4 : $track_y}]
    rect via1 [expr {$x - 0.13}] [expr {$track_y + 0.07}] [expr {$x + 0.13}] [expr {$track_y + 0.33}]
}

proc sa_link {name a b end track_y} {
    set x1 [expr {[sa_x $a] - 0.25}]
    set x2 [expr {[sa_x $b] + 0.25}]
    rect metal1 $x1 $track_y $x2 [expr {$track_y + 0.4}]
    sa_stub $a $end $track_y
    sa_stub $b $end $track_y
    netlabel $name metal1 $x1 $track_y $x2 [expr {$track_y + 0.4}]
}

set track_a [expr {$ring_top + 0.71}]
set track_b [expr {$track_a + 1.0}]
set track_d [expr {$ring_bottom - 1.0}]
set track_e [expr {$track_d - 1.0}]
sa_link rs1 2 4 bottom $track_e
sa_link rs2 4 6 top $track_b
sa_link rs3 6 9 bottom $track_e
sa_link rs4 9 11 top $track_a
sa_link rs5 11 13 bottom $track_d
sa_link rf1 1 3 bottom $track_d
sa_link rf2 3 5 top $track_a
sa_link rf3 5 7 bottom $track_d
sa_link rf4 7 8 top $track_a
sa_link rf5 8 10 bottom $track_d
sa_link rf6 10 12 top $track_b
sa_link rf7 12 14 bottom $track_e

# vss ends and dummies straight to the guard ring
foreach j {13 14 0 15} {
    rect metal1 [expr {[sa_x $j] - 0.3}] [expr {$say + 18.055}] [expr {[sa_x $j] + 0.3}] $ring_top
    ring_tap [sa_x $j] $ring_top
}
foreach j {0 15} {
    rect metal1 [expr {[sa_x $j] - 0.3}] $ring_bottom [expr {[sa_x $j] + 0.3}] [expr {$say - 17.945}]
    ring_tap [sa_x $j] $ring_bottom
}

# xs into unit 2; vref out of unit 1 and up on metal3
sa_pad 2 top $xs_y2
rect metal2 90.4 $xs_y1 [expr {[sa_x 2] + 0.25}] $xs_y2
set vref_y2 [expr {$xs_y1 - 0.6}]
sa_pad 1 top $vref_y2
rect metal2 107.0 [expr {$vref_y2 - 0.6}] [expr {[sa_x 1] + 0.25}] $vref_y2
stack 107.3 [expr {$vref_y2 - 0.3}] 2 3
rect metal3 107.0 [expr {$vref_y2 - 0.6}] 107.6 154.0
portlabel vref 5 metal3 107.0 153.0 107.6 154.0

select top cell
writeall force
gds write picxo_colpitts.gds
quit -noprompt
