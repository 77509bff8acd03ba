# PICXO bias loop, drawn from the kit's generated devices

# device sizes: type, finger width, length, fingers. Fingers wider than about
# 26 um put the middle of a diffusion over 15 um from its tap (LU.2, LU.3).
set size(pair)  {pfet_01v8_lvt 20 1.5 4}   ;# unit of xpa1, xpa2: sixteen each
set size(load)  {nfet_01v8_lvt 16 2 4}     ;# unit of xna1, xna2: four each
set size(cpair) {pfet_01v8_lvt 10 4 2}     ;# unit of xpc1, xpc2: two each
set size(cload) {nfet_01v8_lvt 5 10 2}     ;# xnc1 to xnc4
set size(xpi0)  {pfet_01v8_lvt 9.5 20 1}
set size(xpi1)  {pfet_01v8_lvt 10 20 5}    ;# two halves, either side of xpi0
set size(xpb6)  {pfet_01v8_lvt 4 2 1}
set size(xpb0)  {pfet_01v8_lvt 4 2 2}
set size(xpb1)  {pfet_01v8_lvt 4 2 16}
set size(xpb2)  {pfet_01v8_lvt 4 2 12}
set size(xpb3)  {pfet_01v8_lvt 10 10 2}
set size(xpb4)  {pfet_01v8_lvt 6 10 2}
set size(xpb5)  {pfet_01v8_lvt 6 10 2}
set size(xna7)  {nfet_01v8_lvt 8 4 4}
set size(xnb0)  {nfet_01v8 2 4 1}
set size(xnh)   {nfet_01v8 1 20 1}
set size(xnsw)  {nfet_01v8 0.42 1 1}
set size(xpf1)  {pfet_01v8 0.42 4 1}
set size(xpf2)  {pfet_01v8 0.42 4 1}
set size(xnn1)  {nfet_01v8 0.42 0.15 1}
set size(xnn2)  {nfet_01v8 0.42 0.15 1}
set size(xnu1)  {nfet_01v8 0.42 0.15 1}
set size(xns1)  {nfet_01v8 0.42 0.5 1}
set size(xns2)  {nfet_01v8 0.42 0.15 1}
set size(xpn1)  {pfet_01v8 0.42 0.15 1}
set size(xpn2)  {pfet_01v8 0.42 0.15 1}
set size(xpu1)  {pfet_01v8 0.42 0.15 1}
set size(xph)   {pfet_01v8 1 0.15 1}
set size(xps1)  {pfet_01v8 0.42 0.5 1}
set size(xps2)  {pfet_01v8 0.42 0.15 1}
set size(rz)    {res_high_po_0p35 0.35 214}
set size(rd)    {res_high_po_0p69 0.69 27.5 6}  ;# xrd1, xrd2: two units each, a dummy at each end
set size(cf)    {28.8 6 5}                  ;# MIM unit side, columns, rows
set size(cc)    {28.8 6 6}
set size(ch)    {22.5 2 2}

# common-centroid orders, bottom row first; D is a dummy finger
set order(pair) {{D A B B A A B B A D} {D B A A B B A A B D} {D B A A B B A A B D} {D A B B A A B B A D}}
# the loads' sources differ, so A and B take whole rows: A in rows 1 and 4, B in 2 and 3
set order(load) {{D A A D} {D B B D} {D B B D} {D A A D}}
set order(cpair) {D A B B A D}
set order(cload) {D C3 C1 C2 C4 D}

# vertical metal3 lines, one for each net, left of the devices
set spine_nets {vss vdd xs iref vref ib_amp vctl tail vreff o1 n1 sa sb cmpa cmpb nb ctail
    unbal unbalb hold settleb settle}
set ports {xs vref vctl iref ib_amp vdd vss}
set x0 35.2
set pitch 0.8

# helpers
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc rect {layer xa ya xb yb} {
    box [um [expr {min($xa, $xb)}]] [um [expr {min($ya, $yb)}]] \
        [um [expr {max($xa, $xb)}]] [um [expr {max($ya, $yb)}]]
    paint $layer
}

proc via {layer x y {s 0.4}} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one generated device, strip 0 centred at x, channel bottom at y. With the gate
# contacted on top only, the generator shifts the channel down from the origin.
proc place {name type w l nf x y {guard 0}} {
    set p [expr {$l + 0.29}]
    set dy [expr {[string match p* $type] ? 0.18 : 0.155}]
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf \
        guard $guard topc 1 botc 0 viagl 100 viagr 100]
    getcell $def child 0 0 parent [um [expr {$x + $nf * $p / 2.0}]] \
        [um [expr {$y + $w / 2.0 + $dy}]]
    identify $name
}

# a row of devices of one size sharing their end strips
proc row {name type w l x y segments {guard 0}} {
    global row
    set p [expr {$l + 0.29}]
    set k 0
    foreach {inst nf} $segments {
        place $inst $type $w $l $nf [expr {$x + $k * $p}] $y $guard
        incr k $nf
    }
    set row($name) [dict create x $x y $y w $w l $l p $p nf $k]
}

proc rget {name key} { global row; return [dict get $row($name) $key] }
proc sx {name k} { return [expr {[rget $name x] + $k * [rget $name p]}] }
proc fx {name f} { return [expr {[sx $name $f] + [rget $name p] / 2.0}] }
proc ytop {name} { return [expr {[rget $name y] + [rget $name w]}] }

# routing channel: gate tracks of the row below, then strip tracks of the row above
proc chan {name ybot up down {tap 0}} {
    global track pitch
    set y [expr {$ybot + 0.6}]
    set track($name) {}
    foreach part {up down} nets [list $up $down] {
        foreach net $nets {
            dict set track($name) $part $net $y
            set y [expr {$y + $pitch}]
        }
        if {$part eq "up" && $tap} {
            dict set track($name) tap $y
            set y [expr {$y + $pitch}]
        }
    }
    return [expr {$y + 0.2}]
}

proc ty {chan part net} { global track; return [dict get $track($chan) $part $net] }
proc has {chan part net} {
    global track
    return [expr {[dict exists $track($chan) $part] && [dict exists $track($chan) $part $net]}]
}

# remember a via1 landing on a track; tracks are painted at the end
proc land {chan part net x} {
    global landing
    set y [ty $chan $part $net]
    lappend landing($chan,$part,$net) $x
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    via via1 $x $y 0.26
    return $y
}

proc land2 {chan part net x} {
    global landing
    set y [ty $chan $part $net]
    lappend landing($chan,$part,$net) $x
    via via2 $x $y
    return $y
}

# strip k down to its track
proc sdn {name k chan net} {
    set x [sx $name $k]
    set y [land $chan down $net $x]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {[rget $name y] + 0.3}]
}

# gate bar of fingers f0..f1 up to its track
proc gup {name f chan net {part up}} {
    set x [fx $name $f]
    set y [land $chan $part $net $x]
    set t [ytop $name]
    rect metal1 [expr {$x - 0.13}] [expr {$t + 0.205}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

proc bar {name f0 f1} {
    set l [rget $name l]
    set t [ytop $name]
    rect metal1 [expr {[fx $name $f0] - $l / 2.0}] [expr {$t + 0.205}] \
        [expr {[fx $name $f1] + $l / 2.0}] [expr {$t + 0.39}]
}

# strip k straight up to the gate bar over fingers f0..f1 (diodes and dummies)
proc tie {name k f0 f1} {
    set x [sx $name $k]
    set t [ytop $name]
    set xa [expr {$k > $f0 ? [fx $name [expr {$k - 1}]] : $x - 0.115}]
    set xb [expr {$k <= $f1 ? [fx $name $k] : $x + 0.115}]
    rect metal1 $xa [expr {$t - 0.3}] $xb [expr {$t + 0.39}]
}

# wire a row: nets of its strips and of its fingers, tracks below and above
proc wire {name strips gates below above} {
    set nf [rget $name nf]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {[has $below down $net]} {
            sdn $name $k $below $net
        } elseif {!(($k == 0 || [lindex $gates [expr {$k - 1}]] eq $net)
                && ($k == $nf || [lindex $gates $k] eq $net))} {
            error "strip $k ($net) of $name has no connection"
        }
    }
    set f0 0
    for {set f 0} {$f < $nf} {incr f} {
        set net [lindex $gates $f]
        if {$f < $nf - 1 && [lindex $gates [expr {$f + 1}]] eq $net} continue
        bar $name $f0 $f
        set tied 0
        for {set k $f0} {$k <= $f + 1} {incr k} {
            if {[lindex $strips $k] ne $net} continue
            if {($k == $f0 && $k > 0) || ($k == $f + 1 && $k < $nf)} continue
            tie $name $k $f0 $f
            set tied 1
        }
        if {[has $above up $net]} {
            gup $name $f0 $above $net
        } elseif {!$tied && [has $above down $net]} {
            gup $name $f0 $above $net down
        } elseif {!$tied} {
            error "gate $net of $name fingers $f0..$f has no connection"
        }
        set f0 [expr {$f + 1}]
    }
}

# tap ring on its centre line, contacts all round, metal1 on the sides
proc ring {kind xa ya xb yb} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    foreach {a b c d} [list $xa $ya $xb $ya  $xa $yb $xb $yb] {
        rect $tap [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $cont [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
    }
    foreach x [list $xa $xb] {
        rect $tap [expr {$x - 0.085}] [expr {$ya - 0.085}] [expr {$x + 0.085}] [expr {$yb + 0.085}]
        rect $cont [expr {$x - 0.085}] [expr {$ya + 0.4}] [expr {$x + 0.085}] [expr {$yb - 0.4}]
        rect locali [expr {$x - 0.085}] [expr {$ya - 0.085}] [expr {$x + 0.085}] [expr {$yb + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$ya + 0.4}] [expr {$x + 0.085}] [expr {$yb - 0.4}]
        rect metal1 [expr {$x - 0.145}] [expr {$ya + 0.3}] [expr {$x + 0.145}] [expr {$yb - 0.3}]
    }
}

# tap line across a channel, joining two ring sides
proc tapline {kind xa xb y} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $tap $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
    rect $cont [expr {$xa + 0.4}] [expr {$y - 0.085}] [expr {$xb - 0.4}] [expr {$y + 0.085}]
    rect locali $xa [expr {$y - 0.085}] $xb [expr {$y + 0.085}]
}

# ring side at x, from its bottom y down to a track
proc rdn {x y chan net} {
    set yt [land $chan down $net $x]
    rect metal1 [expr {$x - 0.13}] [expr {$yt - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.5}]
}

# a single device in its generated guard ring, which sits 0.57 um out from the
# outer strips and 0.475 um below the channel
proc single {name x y strips gate below above bulk} {
    global size
    lassign $size($name) type w l nf
    row $name $type $w $l $x $y [list $name $nf] 1
    wire $name $strips [lrepeat $nf $gate] $below $above
    rdn [expr {$x - 0.57}] [expr {$y - 0.475}] $below $bulk
    return [expr {$x + $nf * ($l + 0.29) + 0.57}]
}

# expand a common-centroid order into instances, strip nets and gate nets
proc expand {order nf map} {
    set segs {}
    set strips {}
    set gates {}
    set i 0
    foreach u $order {
        lassign [dict get $map $u] gate drain source
        set n [expr {$u eq "D" ? 1 : $nf}]
        lappend segs u[incr i] $n
        if {$strips eq ""} { lappend strips $source }
        for {set f 0} {$f < $n} {incr f} {
            lappend gates $gate
            lappend strips [expr {$f % 2 == 0 && $u ne "D" ? $drain : $source}]
        }
    }
    return [list $segs $strips $gates]
}

proc cc_row {name size order map x y below above} {
    lassign $size type w l nf
    lassign [expand $order $nf $map] segs strips gates
    set segs [lmap {a b} $segs {list ${name}_$a $b}]
    row $name $type $w $l $x $y [join $segs]
    wire $name $strips $gates $below $above
    return [sx $name [rget $name nf]]
}

# MIM array centred at cx cy: bottom plates joined on metal3, top plates by a
# metal4 bar above; returns the metal3 extent
proc mim {name w nx ny cx cy} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w nx $nx ny $ny]
    getcell $def child 0 0 parent [um $cx] [um $cy]
    identify $name
    set px [expr {$w + 3.06}]
    set py [expr {$w + 1.6}]
    set xa [expr {$cx - ($nx * $px - 1.2) / 2.0}]
    set xb [expr {$cx + ($nx * $px - 1.2) / 2.0}]
    set ya [expr {$cy - ($ny * $py - 1.2) / 2.0}]
    set yb [expr {$cy + ($ny * $py - 1.2) / 2.0}]
    rect metal3 $xa $ya $xb $yb
    for {set j 0} {$j < $nx} {incr j} {
        set x [expr {$xa + ($w + 1.86) / 2.0 + $j * $px - 0.73}]
        rect metal4 [expr {$x - 0.5}] [expr {$yb - 3.0}] [expr {$x + 0.5}] [expr {$yb + 1.6}]
    }
    rect metal4 $xa [expr {$yb + 1.0}] $xb [expr {$yb + 1.6}]
    return [list $xa $ya $xb $yb]
}

# spine line of a net reaches y
proc reach {net y} {
    global spine_lo spine_hi
    if {![info exists spine_lo($net)]} {
        set spine_lo($net) $y
        set spine_hi($net) $y
    }
    set spine_lo($net) [expr {min($spine_lo($net), $y)}]
    set spine_hi($net) [expr {max($spine_hi($net), $y)}]
}

# paint every track from its spine line to its last landing, then the spine
proc finish {} {
    global landing spine_x spine_lo spine_hi
    foreach key [array names landing] {
        lassign [split $key ,] chan part net
        set y [ty $chan $part $net]
        set xs $landing($key)
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            via via2 $spine_x($net) $y
            reach $net $y
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$y + 0.2}]
    }
    foreach net [array names spine_lo] {
        set x $spine_x($net)
        rect metal3 [expr {$x - 0.3}] [expr {$spine_lo($net) - 0.3}] \
            [expr {$x + 0.3}] [expr {$spine_hi($net) + 0.3}]
    }
}

# top cell and spine positions
load picxo_bias_loop -silent
cellname delete (UNNAMED)
box 0 0 0 0
set i 0
foreach net $spine_nets {
    set spine_x($net) [expr {1.0 + 1.4 * $i}]
    incr i
}
foreach net $ports { reach $net 0.0 }

# amplifier pair and loads, four rows each, taps between the rows
lassign $size(pair) - wp
lassign $size(load) - wl
set hp [expr {max($wp, $wl)}]
set pairmap {A {xs n1 tail} B {vreff o1 tail} D {tail tail tail}}
set loadmap(A) {A {n1 n1 sa} D {sa sa sa}}
set loadmap(B) {B {n1 o1 sb} D {sb sb sb}}
# a B row's gates (n1) go up to the down track of the channel above; nine
# tracks at most keep every pair finger within 15 um of a tap (LU.3)
set amp_down(0) {tail n1 o1 vss vdd sa sb}
set amp_down(1) {tail n1 o1 vss vdd sb}
set amp_down(2) {tail n1 o1 vss vdd sb}
set amp_down(3) {tail n1 o1 vss vdd sa}
set xa [expr {$x0 + 4.0}]

set ytop [chan amp0 2.0 {} $amp_down(0)]
set yamp [expr {$ytop + 3.0}]
set y $yamp
foreach i {1 2 3 4} {
    set yr($i) $y
    if {$i < 4} {
        set y [expr {[chan amp$i [expr {$y + $hp + 0.6}] {xs vreff} $amp_down($i) 1] + 0.6}]
    }
}
set yamptop [expr {$yr(4) + $hp}]
set ytop [chan amp4 [expr {$yamptop + 3.2}] {xs vreff} {ctail da db vss cmpa cmpb}]
foreach i {1 2 3 4} {
    set below amp[expr {$i - 1}]
    set lorder [lindex $order(load) [expr {$i - 1}]]
    set side [expr {"A" in $lorder ? "A" : "B"}]
    set xe [cc_row pair$i $size(pair) [lindex $order(pair) [expr {$i - 1}]] $pairmap $xa $yr($i) $below amp$i]
    set xb [expr {$xe + 6.5}]
    set xbe [cc_row load$i $size(load) $lorder $loadmap($side) $xb $yr($i) $below amp$i]
}

# pair in its own well on vdd, with a substrate ring outside
ring n [expr {$xa - 1.2}] [expr {$yamp - 1.2}] [expr {$xe + 1.2}] [expr {$yamptop + 1.2}]
rect nwell [expr {$xa - 1.6}] [expr {$yamp - 1.6}] [expr {$xe + 1.6}] [expr {$yamptop + 1.6}]
ring p [expr {$xa - 2.4}] [expr {$yamp - 2.4}] [expr {$xe + 2.4}] [expr {$yamptop + 2.4}]
ring p [expr {$xb - 1.2}] [expr {$yamp - 1.2}] [expr {$xbe + 1.2}] [expr {$yamptop + 1.2}]
foreach i {1 2 3} {
    set y [dict get $track(amp$i) tap]
    tapline n [expr {$xa - 1.2}] [expr {$xe + 1.2}] $y
    tapline p [expr {$xb - 1.2}] [expr {$xbe + 1.2}] $y
    land amp$i down vdd [expr {$xa - 1.2}]
    land amp$i down vdd [expr {$xe + 1.2}]
    land amp$i down vss [expr {$xa - 2.4}]
    land amp$i down vss [expr {$xe + 2.4}]
    land amp$i down vss [expr {$xb - 1.2}]
    land amp$i down vss [expr {$xbe + 1.2}]
}

# res_high_po array centred at cx cy in its generated guard ring
proc res_array {name size cx cy} {
    global rarr
    lassign $size type w l nx
    set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nx $nx viagl 100 viagr 100]
    getcell $def child 0 0 parent [um $cx] [um $cy]
    identify $name
    set rarr($name) [dict create cx $cx cy $cy p [expr {$w + 0.48}] nx $nx l $l]
}
proc rget2 {name key} { global rarr; return [dict get $rarr($name) $key] }
# x of unit j, y of a pad's centre, y of the ring's tap line, x of a ring side
proc rux {name j} {
    return [expr {[rget2 $name cx] + ($j - ([rget2 $name nx] - 1) / 2.0) * [rget2 $name p]}]
}
proc rpy {name end} {
    set s [expr {$end eq "top" ? 1 : -1}]
    return [expr {[rget2 $name cy] + $s * ([rget2 $name l] / 2.0 + 1.0)}]
}
proc rry {name end} {
    set s [expr {$end eq "top" ? 1 : -1}]
    return [expr {[rget2 $name cy] + $s * ([rget2 $name l] / 2.0 + 2.645)}]
}
proc rrx {name end} {
    set s [expr {$end eq "right" ? 1 : -1}]
    return [expr {[rget2 $name cx] + $s * (([rget2 $name nx] - 1) / 2.0 * [rget2 $name p] + 0.91)}]
}
# bottom pad of unit j down to a track of the channel below
proc rdown {name j chan net} {
    set x [rux $name $j]
    set y [land $chan down $net $x]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [rpy $name bottom]
}
# pad of unit j onto the ring's tap line (vss)
proc rtap {name j end} {
    set x [rux $name $j]
    set yr [rry $name $end]
    rect metal1 [expr {$x - 0.3}] [expr {min($yr, [rpy $name $end]) - 0.145}] \
        [expr {$x + 0.3}] [expr {max($yr, [rpy $name $end]) + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$yr - 0.085}] [expr {$x + 0.085}] [expr {$yr + 0.085}]
}
# top pads of units a and b joined on metal2 at height h over the ring
proc rlink {name a b h net} {
    set y [expr {[rry $name top] + $h}]
    foreach j [list $a $b] {
        set x [rux $name $j]
        set yp [rpy $name top]
        rect via1 [expr {$x - 0.13}] [expr {$yp - 0.6}] [expr {$x + 0.13}] [expr {$yp + 0.6}]
        rect metal2 [expr {$x - 0.25}] [expr {$yp - 0.7}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect metal2 [expr {[rux $name $a] - 0.25}] [expr {$y - 0.25}] [expr {[rux $name $b] + 0.25}] [expr {$y + 0.25}]
    box [um [rux $name $a]] [um [expr {$y - 0.2}]] [um [expr {[rux $name $a] + 0.4}]] [um [expr {$y + 0.2}]]
    label $net FreeSans 0.2um 0 0 0 c metal2
}

# load degeneration right of the loads: xrd1 on the outer units, xrd2 on the
# inner ones, each two units joined at the top; dummies on vss at both ends
lassign $size(rd) - w l nx
set cxr [expr {$xbe + 1.2 + 3.0 + ($nx - 1) / 2.0 * ($w + 0.48) + 0.91}]
set cyr [expr {$yamp - 1.2 + $l / 2.0 + 2.645}]
res_array rd $size(rd) $cxr $cyr
rdown rd 1 amp0 sa
rdown rd 2 amp0 sb
rdown rd 3 amp0 vss
rdown rd 4 amp0 vss
rlink rd 2 3 0.8 rb
rlink rd 1 4 1.8 ra
foreach j {0 5} {
    rtap rd $j top
    rtap rd $j bottom
}
rdn [rrx rd left] [rry rd bottom] amp0 vss
rdn [rrx rd right] [rry rd bottom] amp0 vss

set xrde [expr {[rrx rd right] + 0.2}]

# comparator pair in its own well on ctail, its diodes and copies beside it
lassign $size(cpair) - wc
lassign $size(cload) - wd
set y3 [expr {$ytop + 1.6}]
set y3top [expr {$y3 + max($wc, $wd)}]
set ytop [chan c34 [expr {$y3top + 2.0}] {vref vreff} {vdd nb tail vctl ctail cmpa cmpb}]
set cmap {A {vref da ctail} B {vreff db ctail} D {ctail ctail ctail}}
set dmap {C3 {da cmpa vss} C1 {da da vss} C2 {db db vss} C4 {db cmpb vss} D {vss vss vss}}
set xc $xa
set xce [cc_row cpair $size(cpair) $order(cpair) $cmap $xc $y3 amp4 c34]
ring n [expr {$xc - 1.2}] [expr {$y3 - 1.2}] [expr {$xce + 1.2}] [expr {$y3 + $wc + 1.2}]
rect nwell [expr {$xc - 1.6}] [expr {$y3 - 1.6}] [expr {$xce + 1.6}] [expr {$y3 + $wc + 1.6}]
rdn [expr {$xc - 1.2}] [expr {$y3 - 1.2}] amp4 ctail
set xd [expr {$xce + 6.0}]
set xde [cc_row cload $size(cload) $order(cload) $dmap $xd $y3 amp4 c34]
ring p [expr {$xd - 1.2}] [expr {$y3 - 1.2}] [expr {$xde + 1.2}] [expr {$y3 + $wd + 1.2}]
rdn [expr {$xd - 1.2}] [expr {$y3 - 1.2}] amp4 vss

# bias mirror legs off ib_amp, one well
set y4 [expr {$ytop + 1.6}]
set h4 0
foreach d {xpb6 xpb3 xpb4} { set h4 [expr {max($h4, [lindex $size($d) 1])}] }
set y4top [expr {$y4 + $h4}]
set ytop [chan c45 [expr {$y4top + 2.0}] {ib_amp} \
    {vss vdd unbal nmid unbalb hold settleb settle nb vctl vref vreff}]
lassign $size(xpb6) type w l
set strips {nb vdd ib_amp vdd}
foreach {d net} {xpb1 tail xpb2 vctl} {
    for {set i 0} {$i < [lindex $size($d) 3] / 2} {incr i} { lappend strips $net vdd }
}
set segs {}
foreach d {xpb6 xpb0 xpb1 xpb2} { lappend segs $d [lindex $size($d) 3] }
set x4 $xa
row legs $type $w $l $x4 $y4 $segs
wire legs $strips [lrepeat [rget legs nf] ib_amp] c34 c45
set x [expr {[sx legs [rget legs nf]] + 4.0}]
lassign $size(xpb3) type w l nf
row xpb3 $type $w $l $x $y4 [list xpb3 $nf]
wire xpb3 {vdd ctail vdd} [lrepeat $nf ib_amp] c34 c45
set x [expr {[sx xpb3 $nf] + 4.0}]
lassign $size(xpb4) type w l nf
row cmpleg $type $w $l $x $y4 [list xpb4 $nf xpb5 $nf]
wire cmpleg {vdd cmpa vdd cmpb vdd} [lrepeat [expr {2 * $nf}] ib_amp] c34 c45
set x4e [sx cmpleg [expr {2 * $nf}]]
ring n [expr {$x4 - 1.2}] [expr {$y4 - 1.2}] [expr {$x4e + 1.2}] [expr {$y4top + 1.2}]
rect nwell [expr {$x4 - 1.6}] [expr {$y4 - 1.6}] [expr {$x4e + 1.6}] [expr {$y4top + 1.6}]
rdn [expr {$x4 - 1.2}] [expr {$y4 - 1.2}] c34 vdd

# comparator logic, hold and switches: nfets, then pfets, each in its own ring
set y5 [expr {$ytop + 1.2}]
set ytop [chan c5 [expr {$y5 + [lindex $size(xna7) 1] + 1.6}] {cmpa cmpb unbal hold settleb nb o1 settle} \
    {vdd unbal unbalb hold settleb settle vref vreff fmid}]
set x [expr {$xa + 0.57}]
foreach {d strips gate} {
    xnn1 {unbal nmid} cmpa  xnn2 {nmid vss} cmpb  xnu1 {unbalb vss} unbal
    xns1 {settleb vss} hold  xns2 {settle vss} settleb  xnb0 {nb vss} nb
    xnh {hold vss} nb  xna7 {vss vctl vss vctl vss} o1
} {
    set x [expr {[single $d $x $y5 $strips $gate c45 c5 vss] + 2.0 + 0.57}]
}

# fast-settle switch in an isolated p-well on vreff
set x [expr {$x + 6.0}]
set xb5 [expr {[single xnsw $x $y5 {vref vreff} settle c45 c5 vreff] + 2.1}]
lassign $size(xnsw) - w
set xa5 [expr {$x - 0.57 - 2.1}]
set ya5 [expr {$y5 - 0.475 - 2.1}]
set yb5 [expr {$y5 + $w + 0.785 + 2.1}]
rect dnwell $xa5 $ya5 $xb5 $yb5
rect nwell [expr {$xa5 - 0.5}] [expr {$ya5 - 0.5}] [expr {$xb5 + 0.5}] [expr {$ya5 + 1.1}]
rect nwell [expr {$xa5 - 0.5}] [expr {$yb5 - 1.1}] [expr {$xb5 + 0.5}] [expr {$yb5 + 0.5}]
rect nwell [expr {$xa5 - 0.5}] [expr {$ya5 - 0.5}] [expr {$xa5 + 1.1}] [expr {$yb5 + 0.5}]
rect nwell [expr {$xb5 - 1.1}] [expr {$ya5 - 0.5}] [expr {$xb5 + 0.5}] [expr {$yb5 + 0.5}]
ring n [expr {$xa5 + 0.3}] [expr {$ya5 + 0.3}] [expr {$xb5 - 0.3}] [expr {$yb5 - 0.3}]
rdn [expr {$xa5 + 0.3}] [expr {$ya5 + 0.3}] c45 vdd
set x5e [expr {$xb5 + 0.5}]

set y5p [expr {$ytop + 1.2}]
set ytop [chan c56 [expr {$y5p + 1.0 + 1.6}] {cmpa cmpb unbal unbalb hold settleb} {vdd vref}]
set x [expr {$xa + 0.57}]
foreach {d strips gate} {
    xpn1 {vdd unbal} cmpa  xpn2 {unbal vdd} cmpb  xpu1 {vdd unbalb} unbal
    xph {vdd hold} unbalb  xps1 {vdd settleb} hold  xps2 {vdd settle} settleb
} {
    set x [expr {[single $d $x $y5p $strips $gate c5 c56 vdd] + 2.0 + 0.57}]
}
rect nwell [expr {$xa - 0.4}] [expr {$y5p - 0.8}] [expr {$x - 2.0}] [expr {$y5p + 2.4}]
set x [expr {$x + 3.0}]
set x [expr {[single xpf1 $x $y5p {vref fmid} fmid c5 c56 vref] + 3.6 + 0.57}]
single xpf2 $x $y5p {fmid vreff} fmid c5 c56 vreff

# Iref mirror, xpi0 between the two halves of xpi1
set y6 [expr {$ytop + 1.6}]
lassign $size(xpi1) type w l nf
set ytop [chan c6 [expr {$y6 + $w + 1.6}] {iref} {}]
set x6 $xa
row xpi1a $type $w $l $x6 $y6 [list xpi1a $nf]
wire xpi1a [lrange {vdd vref vdd vref vdd vref vdd vref vdd vref vdd} 0 $nf] [lrepeat $nf iref] c56 c6
set x [expr {[sx xpi1a $nf] + 1.6}]
lassign $size(xpi0) type w l nf0
row xpi0 $type $w $l $x $y6 [list xpi0 $nf0]
wire xpi0 {iref vdd} [lrepeat $nf0 iref] c56 c6
set x [expr {[sx xpi0 $nf0] + 1.6}]
lassign $size(xpi1) type w l nf
row xpi1b $type $w $l $x $y6 [list xpi1b $nf]
wire xpi1b [lrange {vref vdd vref vdd vref vdd vref vdd vref vdd vref} 0 $nf] [lrepeat $nf iref] c56 c6
set x6e [sx xpi1b $nf]
ring n [expr {$x6 - 1.2}] [expr {$y6 - 1.2}] [expr {$x6e + 1.2}] [expr {$y6 + $w + 1.2}]
rect nwell [expr {$x6 - 1.6}] [expr {$y6 - 1.6}] [expr {$x6e + 1.6}] [expr {$y6 + $w + 1.6}]
rdn [expr {$x6 - 1.2}] [expr {$y6 - 1.2}] c56 vdd

# reference filter capacitor over the amplifier: its bottom plate on vss shields the pair
lassign $size(cf) w nx ny
set cx [expr {$xa + ($nx * ($w + 3.06) - 1.2) / 2.0}]
set cy [expr {2.0 + ($ny * ($w + 1.6) - 1.2) / 2.0}]
lassign [mim cf $w $nx $ny $cx $cy] xfa yfa xfb yfb
rect metal3 [expr {$xfa - 2.0}] $yfa $xfa $yfb
foreach c {amp0 amp1 amp2 amp3 amp4} { land2 $c down vss [expr {$xfa - 1.0}] }
set ybar [expr {$yfb + 1.3}]
rect metal4 [expr {$spine_x(vreff) - 0.3}] [expr {$ybar - 0.3}] $xfa [expr {$ybar + 0.3}]
via via3 $spine_x(vreff) $ybar
reach vreff $ybar

# hold capacitor over the logic, bottom plate joined to the filter's
lassign $size(ch) w nx ny
set hx [expr {$x5e + 40.0}]
set hy [expr {$yfb + 8.0}]
set cx [expr {$hx + ($nx * ($w + 3.06) - 1.2) / 2.0}]
set cy [expr {$hy + ($ny * ($w + 1.6) - 1.2) / 2.0}]
lassign [mim ch $w $nx $ny $cx $cy] xha yha xhb yhb
rect metal3 $xha [expr {$yfb - 1.0}] [expr {$xha + 6.0}] $yha
set xl [expr {$xha - 4.0}]
set yl [land2 c5 up hold $xl]
rect metal3 [expr {$xl - 0.3}] [expr {$yl - 0.3}] [expr {$xl + 0.3}] [expr {$yl + 0.3}]
via via3 $xl $yl
rect metal4 [expr {$xl - 0.3}] [expr {$yl - 0.3}] [expr {$xl + 0.3}] [expr {$yhb + 1.6}]
rect metal4 $xl [expr {$yhb + 1.0}] $xha [expr {$yhb + 1.6}]

# Rz beside the transistors, o1 at its foot, zc at its head
lassign $size(rz) type w l
set xr [expr {max($xrde, $xde, $x4e, $x6e) + 6.0}]
set yrz [expr {[ty amp0 down o1] - 0.6 + $l / 2.0 + 1.05}]
set def [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l viagl 100]
getcell $def child 0 0 parent [um $xr] [um $yrz]
identify xrz
set yo [land amp0 down o1 $xr]
rect metal1 [expr {$xr - 0.13}] [expr {$yo - 0.3}] [expr {$xr + 0.13}] [expr {$yo + 0.3}]
set yz [expr {$yrz + $l / 2.0 + 1.05}]
rect metal1 [expr {$xr - 0.13}] [expr {$yz - 0.3}] [expr {$xr + 0.13}] [expr {$yz + 0.3}]
via via1 $xr $yz 0.26
rect metal2 [expr {$xr - 0.2}] [expr {$yz - 0.2}] [expr {$xr + 1.6}] [expr {$yz + 0.2}]
box [um [expr {$xr - 0.2}]] [um [expr {$yz - 0.2}]] [um [expr {$xr + 0.2}]] [um [expr {$yz + 0.2}]]
label zc FreeSans 0.2um 0 0 0 c metal2
via via2 [expr {$xr + 1.2}] $yz
rect metal3 [expr {$xr + 0.9}] [expr {$yz - 0.3}] [expr {$xr + 2.6}] [expr {$yz + 0.3}]
via via3 [expr {$xr + 2.2}] $yz
land amp0 down vss [expr {$xr - 0.74}]

# compensation capacitor beside Rz
lassign $size(cc) w nx ny
set xca [expr {$xr + 6.0}]
set cx [expr {$xca + ($nx * ($w + 3.06) - 1.2) / 2.0}]
set cy [expr {2.0 + ($ny * ($w + 1.6) - 1.2) / 2.0}]
lassign [mim cc $w $nx $ny $cx $cy] xca yca xcb ycb
rect metal3 [expr {$xca - 2.0}] $yca $xca $ycb
land2 c34 down vctl [expr {$xca - 1.0}]
land2 c45 down vctl [expr {$xca - 1.0}]
rect metal4 [expr {$xr + 1.9}] [expr {$yz - 0.3}] [expr {$xca + 3.0}] [expr {$yz + 0.3}]
rect metal4 [expr {$xca + 2.4}] [expr {$ycb + 1.0}] [expr {$xca + 3.0}] [expr {$yz + 0.3}]

finish
foreach net $ports {
    set x $spine_x($net)
    box [um [expr {$x - 0.3}]] 0um [um [expr {$x + 0.3}]] 0.6um
    label $net FreeSans 0.4um 0 0 0 c metal3
}
set i 0
foreach net $ports {
    port $net make [incr i]
}

# probe labels on the first track of each inner net
foreach net {vreff fmid settle settleb hold unbal unbalb cmpa cmpb da db ctail tail n1 o1 sa sb nb nmid} {
    foreach key [lsort [array names landing *,$net]] {
        lassign [split $key ,] chan part
        set y [ty $chan $part $net]
        set x [expr {[tcl::mathfunc::min {*}$landing($key)] - 0.3}]
        box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net FreeSans 0.2um 0 0 0 c metal2
        break
    }
}
save picxo_bias_loop
writeall force
gds write picxo_bias_loop.gds
quit -noprompt
