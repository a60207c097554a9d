# draws the pixel tile (cell pixel) and the stack of eleven abutted tiles (cell pixel_stack)

set out [expr {[info exists env(PIXEL_LAYOUT)] ? $env(PIXEL_LAYOUT) : "build/layout"}]

# painting helpers, in um
source [file join [file dirname [info script]] paint.tcl]
# vias from metal a up to metal b; the pads between are large enough for the minimum area
proc stack {x y a b {lo {0.15 0.15}} {hi {0.15 0.15}}} {
    for {set n $a} {$n < $b} {incr n} {
        set l [expr {$n == $a ? $lo : {0.2 0.2}}]
        set h [expr {$n == $b - 1 ? $hi : {0.2 0.2}}]
        via $n $x $y $l $h
    }
}
# tap strips: p+ in the substrate, n+ in a well, each with a contact row and Metal1
proc ptap {x1 y1 x2 y2} {
    R hvpsd $x1 $y1 $x2 $y2
    R hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.07}] [expr {$x2 - 0.1}] [expr {$y2 - 0.07}]
    R m1 $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    R hvnsd $x1 $y1 $x2 $y2
    R hvnsc [expr {$x1 + 0.1}] [expr {$y1 + 0.07}] [expr {$x2 - 0.1}] [expr {$y2 - 0.07}]
    R m1 $x1 $y1 $x2 $y2
}

# a transistor centred on (x, y): nf fingers of w by l, its gate contacts on top (t), below (b), or turned a
# quarter clockwise from t (r, contacts on the right). Its stripes and gate contact are kept in geo, at the
# offsets that the kit's generator draws.
proc fet {name type w l nf side x y} {
    global geo
    set top [expr {$side ne "b"}]
    set cell [mk $type w $w l $l nf $nf conn_gates [expr {$nf > 1}] topc $top botc [expr {!$top}]]
    if {$side eq "r"} {
        getcell $cell 90 child 0 0 parent [f $x]um [f $y]um
    } else {
        getcell $cell child 0 0 parent [f $x]um [f $y]um
    }
    set p [expr {$l + 0.38}]
    set h [expr {$w / 2.}]
    if {$top} {
        set sy [list [expr {-$h - 0.025}] [expr {$h - 0.165}]]
        set gy [list [expr {$h + 0.045}] [expr {$h + 0.205}]]
    } else {
        set sy [list [expr {-$h + 0.165}] [expr {$h + 0.025}]]
        set gy [list [expr {-$h - 0.205}] [expr {-$h - 0.045}]]
    }
    set x0 [expr {-$nf * $p / 2.}]
    set gx [expr {$nf > 1 ? [list $x0 [expr {-$x0}]] : [list [expr {0.02 - $l / 2.}] [expr {$l / 2. - 0.02}]]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x0 + $k * $p}]
        set geo($name,$k) [place_box $side $x $y [expr {$xs - 0.13}] [expr {$xs + 0.13}] $sy]
    }
    set geo($name,g) [place_box $side $x $y {*}$gx $gy]
}
proc place_box {side x y x1 x2 ys} {
    lassign $ys y1 y2
    if {$side eq "r"} {
        return [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}
# centre, edges of a kept box
proc cx {name k} {global geo; lassign $geo($name,$k) x1 y1 x2 y2; expr {($x1 + $x2) / 2.}}
proc cy {name k} {global geo; lassign $geo($name,$k) x1 y1 x2 y2; expr {($y1 + $y2) / 2.}}
proc top {name k} {global geo; lindex $geo($name,$k) 3}
proc bot {name k} {global geo; lindex $geo($name,$k) 1}
# a stripe carried on to y: in full width away from the gate contact, past it by a narrow run on its outer side
proc reach {name k y} {
    global geo
    lassign $geo($name,$k) x1 y1 x2 y2
    set past [expr {($y > $y2) == ([cy $name g] > $y2)}]
    if {$past} {
        if {[cx $name $k] > [cx $name g]} {set x1 [expr {$x2 - 0.16}]} else {set x2 [expr {$x1 + 0.16}]}
    }
    if {$y > $y2} {R m1 $x1 $y2 $x2 $y} else {R m1 $x1 $y $x2 $y1}
}

# vias from a stripe or a gate link up to a Metal2 bar
proc v1 {x y} {via 1 $x $y {0.13 0.15} {0.145 0.1}}
proc vg {x y} {via 1 $x $y {0.15 0.105} {0.145 0.1}}
proc v2 {x y} {via 2 $x $y {0.145 0.1} {0.1 0.145}}
# a lone gate contact grown upward to the minimum Metal1 area, so that a via can land on it
proc gpad {name} {
    global geo
    lassign $geo($name,g) x1 y1 x2 y2
    R m1 $x1 $y1 $x2 [expr {$y2 + 0.1}]
    return [list [cx $name g] [cy $name g]]
}

# logic rows of gate pairs, the n and the p device of a slot sharing their gate through a Metal1 link. A row stands
# on the tap strip whose top is at y0; flip 0 puts the n devices below, 1 the p devices. Gate tracks: lo and hi.
proc row {y0 flip slots} {
    global track
    foreach slot $slots {
        lassign $slot x pname pw nname nw
        if {$flip} {
            fet $pname sg13_hv_pmos $pw 0.45 1 t $x [expr {$y0 + 2.45 - $pw / 2. + 0.095}]
            fet $nname sg13_hv_nmos $nw 0.45 1 b $x [expr {$y0 + 3.69 + $nw / 2. - 0.095}]
            R m1 [expr {$x - 0.1}] [bot $pname g] [expr {$x + 0.1}] [top $nname g]
        } else {
            fet $nname sg13_hv_nmos $nw 0.45 1 t $x [expr {$y0 + 1.45 - $nw / 2. + 0.095}]
            fet $pname sg13_hv_pmos $pw 0.45 1 b $x [expr {$y0 + 2.69 + $pw / 2. - 0.095}]
            R m1 [expr {$x - 0.1}] [bot $nname g] [expr {$x + 0.1}] [top $pname g]
        }
    }
    set base [expr {$flip ? 2.67 : 1.67}]
    set track(lo) [expr {$y0 + $base}]
    set track(hi) [expr {$y0 + $base + 0.8}]
}
# a slot's output: its n and p stripe k joined past the gate contacts
proc out {nname pname k} {
    if {[cy $nname $k] < [cy $pname $k]} {reach $nname $k [bot $pname $k]} else {reach $pname $k [bot $nname $k]}
}

# the tile
load pixel
box 0 0 0 0
set P 5.3
set s1 0.95
set s2 2.65
set s3 4.35

# vertical Metal3 trunks, x in um
array set xt {vdd 0.35 hold_n 0.9 slave_n 0.9 clear 0.9 vss 1.55 rst_n 2.1 anode 2.24 sink_on 2.65 sense_n 3.3
    sense 3.3 hit 3.3 master 3.9 vex 3.995 hold 4.5 dummy 4.985}

# vdd well at the anode edge: the sense pull-up M12 on the anode above its supply switch M42 on hold,
# the comparator-input dummies M41 and M6, and the hold inverter's M9
set yb 1.42
R nwell -0.62 0 [expr {$P + 0.62}] [expr {$yb + 21.3}]
ntap 0 0.62 $P 0.92
fet M9 sg13_hv_pmos 12 0.45 1 t 0.75 [expr {$yb + 6.095}]
fet M42 sg13_hv_pmos 1 0.45 1 r 2.3 [cy M9 g]
fet M12 sg13_hv_pmos 0.3 1.5 1 r 1.965 [expr {[cy M9 g] + 2.06}]
fet M41 sg13_hv_pmos 2 2 2 r 3.86 [expr {$yb + 2.53}]
fet M6 sg13_hv_pmos 2 2 2 r 3.86 [expr {$yb + 20.68 - 2.53}]
reach M9 0 0.92
R m1 1.79 0.92 1.95 [top M42 1]
# M41's stripes to vdd below and to a well tap in the middle of the well, which keeps its far end within reach of a tie;
# M6's stripes to vss above
ntap 2.835 10.7 4.6 11.2
R m1 2.835 0.92 3.095 10.7
R m1 2.835 [bot M6 2] 3.095 [expr {$yb + 21.92}]
set yT1 [expr {$yb + 21.92}]
ptap 0 $yT1 $P [expr {$yT1 + 0.3}]

# switch row: M40 and M7 of the mask switch, the sense device M11; gates on top, tops level
set yA [expr {$yT1 + 10.75}]
fet M40 sg13_hv_nmos 8.5 0.45 1 t 0.9 [expr {$yA - 4.155}]
fet M11 sg13_hv_nmos 10 0.45 1 t 2.24 [expr {$yA - 4.905}]
fet M7 sg13_hv_nmos 10 0.45 2 t 3.995 [expr {$yA - 4.905}]
reach M11 0 [expr {$yT1 + 0.3}]

# vex well: M8 of the mask switch and the compensation device M39, gates below, the vex rail on top, and a
# second tie below the gates, because these devices run longer than the 20 um that latch-up allows from a tie
set yW [expr {$yA + 2.1}]
R nwell -0.62 [expr {$yA + 0.62}] [expr {$P + 0.62}] [expr {$yW + 30.67}]
ntap 0 [expr {$yA + 1.24}] $P [expr {$yA + 1.54}]
via 1 $xt(vex) [expr {$yA + 1.39}] {0.15 0.15} {0.15 0.25}
via 2 $xt(vex) [expr {$yA + 1.39}] {0.15 0.25} {0.1 0.2}
fet M8 sg13_hv_pmos 28 0.45 3 b 1.565 [expr {$yW + 13.905}]
fet M39 sg13_hv_pmos 25 0.45 2 b 4.15 [expr {$yW + 12.405}]
set yvex [expr {$yW + 28.45}]
ntap 0 $yvex $P [expr {$yvex + 1.6}]
reach M8 0 $yvex
reach M8 2 $yvex

# gates of the switch, over the tie in Metal2: hold_n on M40 and M8, hold on M7 and M39
foreach {net x lower upper} {hold_n 0.9 M40 M8 hold 4.5 M7 M39} {
    gpad $lower
    vg $x [cy $lower g]
    vg $x [cy $upper g]
    V m2 $x [cy $lower g] [cy $upper g] 0.2
    v2 $x [expr {$yA + 1.39}]
}

# anode: bars across the switch row and the vex well, the sense gates, up to the sink's drain
foreach {y stripes} [list [expr {$yA - 7.0}] {M40 0 M40 1 M7 0 M7 2} [expr {$yW + 14.0}] {M8 1 M8 3 M39 0 M39 1 M39 2}] {
    set xs {}
    foreach {d k} $stripes {
        v1 [cx $d $k] $y
        lappend xs [cx $d $k]
    }
    H m2 [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}] $y 0.2
    v2 $xt(anode) $y
}
lassign [gpad M11] x y
stack $xt(anode) $y 1 3 {0.15 0.105} {0.1 0.2}
stack $xt(anode) [cy M12 g] 1 3 {0.105 0.15} {0.1 0.2}

# main vss rail and the recharge sink M1, its drain on the anode and its gate to the switch above
set yT2 [expr {$yvex + 2.84}]
ptap 0 $yT2 $P [expr {$yT2 + 2.0}]
fet M1 sg13_hv_nmos 4 2 2 t 2.65 [expr {$yT2 + 4.545}]
reach M1 0 $yT2
reach M1 2 $yT2
set ydrain [expr {[bot M1 1] + 0.3}]
v1 [cx M1 1] $ydrain
H m2 [expr {$xt(anode) - 0.19}] [expr {[cx M1 1] + 0.15}] $ydrain 0.2
v2 $xt(anode) $ydrain

# sense_n from M11's drain and M12's drain, M42's drain to M12's source, M42's gate on the hold bar
set y [expr {$yA - 3.0}]
v1 [cx M11 1] $y
H m2 [expr {[cx M11 1] - 0.145}] [expr {$xt(sense_n) + 0.145}] $y 0.2
v2 $xt(sense_n) $y
R m1 1.765 [bot M42 0] 1.975 [top M12 1]
set ysn [cy M12 0]
R m1 1.765 [bot M12 0] 1.975 [expr {[top M12 0] + 0.2}]
via 1 [cx M12 0] $ysn {0.105 0.15} {0.145 0.1}
H m2 [expr {[cx M12 0] - 0.145}] [expr {$xt(sense_n) + 0.145}] $ysn 0.2
v2 $xt(sense_n) $ysn

# vex to M7's middle stripe
stack $xt(vex) [expr {$yA - 1.0}] 1 3 {0.13 0.15} {0.1 0.2}
stack $xt(vex) [expr {$yvex + 0.8}] 1 3 {0.15 0.15} {0.1 0.2}
V m3 $xt(vex) [expr {$yA - 1.2}] [expr {$yvex + 1.0}] 0.2

# the hold inverter's M9: gate on hold, drain on hold_n
lassign [gpad M9] x yh9
vg $x $yh9
H m2 [expr {$x - 0.145}] [expr {$xt(hold) + 0.145}] $yh9 0.2
v2 $xt(hold) $yh9
vg [cx M42 g] $yh9
set yhn9 7.1
v1 [cx M9 1] $yhn9
H m2 0.55 [expr {[cx M9 1] + 0.145}] $yhn9 0.2
v2 $xt(hold_n) $yhn9

# dummy: the gates of M41 and M6, out at the anode edge
foreach d {M41 M6} {stack $xt(dummy) [cy $d g] 1 3 {0.105 0.15} {0.1 0.2}}
V m3 $xt(dummy) 0 [expr {[cy M6 g] + 0.2}] 0.2

# sink switch row: M3 pulls the sink gate down, M2 passes bias to it, M10 is the hold inverter's pull-down
set yL1 [expr {[top M1 g] + 0.46}]
fet M3 sg13_hv_nmos 1 0.45 1 t $s1 [expr {$yL1 + 0.595}]
fet M2 sg13_hv_nmos 1 0.45 1 t $s2 [expr {$yL1 + 0.595}]
fet M10 sg13_hv_nmos 6 0.45 1 t $s3 [expr {$yL1 + 3.095}]
reach M3 0 [top M1 g]
reach M2 1 [top M1 g]
set yT3 [expr {[top M10 g] + 0.35}]
ptap 0 $yT3 $P [expr {$yT3 + 0.3}]
reach M3 1 $yT3
reach M10 1 $yT3
stack {*}[gpad M2] 1 3 {0.15 0.105} {0.1 0.2}
# bias up to its rail, on a narrow Metal3 pad beside the sink_on trunk
set ybias [expr {$yL1 + 0.5}]
via 1 [cx M2 0] $ybias {0.13 0.15} {0.2 0.2}
via 2 [cx M2 0] $ybias {0.2 0.2} {0.1 0.36}
via 3 [cx M2 0] $ybias {0.1 0.36} {0.2 0.2}
lassign [gpad M10] x y
vg $x $y
H m2 3.9 [expr {$xt(hold) + 0.145}] $y 0.2
v2 $xt(hold) $y
# hold_n from M10 to its trunk, over the sink_on and sense_n trunks in Metal4
set yhn [expr {$yL1 + 3.2}]
stack [cx M10 0] $yhn 1 4 {0.13 0.15} {0.2 0.2}
via 3 $xt(hold_n) $yhn {0.1 0.15} {0.15 0.15}
H m4 [expr {$xt(hold_n) - 0.15}] [expr {[cx M10 0] + 0.2}] $yhn 0.3
lassign [gpad M3] x ysoff
vg $x $ysoff

# inverters: sink_on to sink_off, sense_n to sense, sense to sense_b
set y0 [expr {$yT3 + 0.3}]
row $y0 0 {{0.95 M4 1 M5 0.5} {2.65 M13 1 M14 1} {4.35 M15 1 M16 0.5}}
set yT4 [expr {$y0 + 5.14}]
foreach {n p} {M5 M4 M14 M13 M16 M15} {
    reach $n 0 $y0
    reach $p 0 $yT4
    out $n $p 1
}
R nwell -0.62 [expr {$y0 + 2.07}] [expr {$P + 0.62}] [expr {$yT4 + 3.37}]
ntap 0 $yT4 $P [expr {$yT4 + 0.3}]
V m2 $s1 $ysoff [expr {[cy M5 1] + 0.1}] 0.2
H m2 [expr {$s1 - 0.1}] [cx M5 1] [cy M5 1] 0.2
v1 [cx M5 1] [cy M5 1]
vg $s1 $track(lo)
H m2 0.805 [expr {$xt(sink_on) + 0.145}] $track(lo) 0.2
v2 $xt(sink_on) $track(lo)
vg $s2 $track(hi)
H m2 2.505 [expr {$xt(sense_n) + 0.145}] $track(hi) 0.2
v2 $xt(sense_n) $track(hi)
set ysense [cy M13 1]
v1 [cx M13 1] $ysense
H m2 [expr {[cx M13 1] - 0.145}] 4.45 $ysense 0.2
v2 $xt(sense) $ysense
V m2 $s3 $track(hi) $ysense 0.2
vg $s3 $track(hi)
set ysenseb [cy M16 1]
v1 [cx M16 1] $ysenseb
H m2 [expr {[cx M16 1] - 0.145}] 5.05 $ysenseb 0.2
set ysn2 $track(hi)

# the hit flip-flop's clear, a nor of hold and clear, and the master latch's inverter
set y0 [expr {$yT4 + 0.3}]
row $y0 1 {{0.95 M27 1 M28 0.5} {2.65 M18 2 M20 0.5} {4.35 M17 2 M19 0.5}}
set yT5 [expr {$y0 + 5.14}]
reach M27 1 $y0
reach M17 1 $y0
foreach n {M28 M20 M19} {reach $n 1 $yT5}
out M28 M27 0
out M20 M18 0
R m1 [expr {[cx M18 1] - 0.13}] [expr {$y0 + 1.1}] [expr {[cx M17 0] + 0.13}] [expr {$y0 + 1.3}]
ptap 0 $yT5 $P [expr {$yT5 + 0.3}]
set yrst [cy M20 0]
v1 [cx M20 0] $yrst
v1 [cx M19 0] $yrst
v2 $xt(rst_n) $yrst
H m2 [expr {$xt(rst_n) - 0.145}] [expr {[cx M19 0] + 0.145}] $yrst 0.2
set ymaster [cy M27 0]
v1 [cx M27 0] $ymaster
H m2 [expr {[cx M27 0] - 0.145}] [expr {$xt(master) + 0.145}] $ymaster 0.2
v2 $xt(master) $ymaster
vg $s2 $track(lo)
H m2 [expr {$xt(clear) - 0.145}] 2.795 $track(lo) 0.2
via 2 $xt(clear) $track(lo) {0.145 0.1} {0.2 0.2}
via 3 $xt(clear) $track(lo) {0.2 0.2} {0.2 0.2}
set yclear $track(lo)
vg $s3 $track(lo)
H m2 3.85 [expr {$xt(hold) + 0.1}] $track(lo) 0.2
via 2 $xt(hold) $track(lo) {0.1 0.145} {0.1 0.145}
vg $s1 $track(hi)
set ymn $track(hi)

# master latch
set y0 [expr {$yT5 + 0.3}]
row $y0 0 {{0.95 M21 1 M24 0.5} {2.65 M23 1 M26 0.5} {4.35 M22 1 M25 0.5}}
set yT6 [expr {$y0 + 5.14}]
reach M26 1 $y0
reach M25 1 $y0
reach M21 1 $yT6
reach M22 1 $yT6
out M24 M21 0
R nwell -0.62 [expr {$y0 + 2.07}] [expr {$P + 0.62}] [expr {$yT6 + 3.37}]
ntap 0 $yT6 $P [expr {$yT6 + 0.3}]
set yn [cy M24 0]
R m1 [expr {[cx M24 1] - 0.13}] [expr {$yn - 0.1}] [expr {[cx M26 0] + 0.13}] [expr {$yn + 0.1}]
v1 [cx M26 0] $yn
v1 [cx M25 0] $yn
H m2 [expr {[cx M26 0] - 0.145}] [expr {[cx M25 0] + 0.145}] $yn 0.2
v1 [cx M24 0] $yn
V m2 $s1 $ymn $yn 0.2
H m2 [expr {[cx M24 0] - 0.145}] [expr {$s1 + 0.1}] $yn 0.2
set yp [cy M21 0]
R m1 [expr {[cx M23 1] - 0.13}] [expr {$yp - 0.1}] [expr {[cx M22 0] + 0.13}] [expr {$yp + 0.1}]
v1 [cx M21 0] $yp
v1 [cx M23 0] $yp
H m2 [expr {[cx M21 0] - 0.145}] [expr {[cx M23 0] + 0.145}] $yp 0.2
vg $s1 $track(lo)
H m2 0.805 [expr {$xt(rst_n) + 0.145}] $track(lo) 0.2
v2 $xt(rst_n) $track(lo)
vg $s2 $track(lo)
H m2 2.505 [expr {$xt(master) + 0.145}] $track(lo) 0.2
v2 $xt(master) $track(lo)
vg $s3 $track(hi)
H m2 4.205 5.05 $track(hi) 0.2
V m2 4.95 $ysenseb $track(hi) 0.2

# slave latch
set y0 [expr {$yT6 + 0.3}]
row $y0 1 {{0.95 M32 1 M36 0.5} {2.65 M30 1 M34 0.5} {4.35 M31 1 M35 0.5}}
set yT7 [expr {$y0 + 5.14}]
reach M30 1 $y0
reach M31 0 $y0
reach M36 0 $yT7
reach M35 1 $yT7
ptap 0 $yT7 $P [expr {$yT7 + 0.3}]
set yp [expr {$y0 + 1.7}]
R m1 [expr {[cx M32 1] - 0.13}] [expr {$yp - 0.1}] [expr {[cx M30 0] + 0.13}] [expr {$yp + 0.1}]
v1 [cx M30 0] $yp
v1 [cx M31 1] $yp
H m2 [expr {[cx M30 0] - 0.145}] [expr {[cx M31 1] + 0.145}] $yp 0.2
set ysl5 [expr {$y0 + 2.15}]
v1 [cx M32 0] $ysl5
H m2 0.25 [expr {$xt(slave_n) + 0.145}] $ysl5 0.2
v2 $xt(slave_n) $ysl5
set yn [cy M36 1]
R m1 [expr {[cx M36 1] - 0.13}] [expr {$yn - 0.1}] [expr {[cx M34 0] + 0.13}] [expr {$yn + 0.1}]
R m1 [expr {[cx M34 1] - 0.13}] [expr {$yn - 0.1}] [expr {[cx M35 0] + 0.13}] [expr {$yn + 0.1}]
vg $s2 $track(lo)
H m2 2.505 [expr {$xt(sense) + 0.145}] $track(lo) 0.2
v2 $xt(sense) $track(lo)
vg $s3 $track(lo)
H m2 [expr {$xt(master) - 0.145}] 4.495 $track(lo) 0.2
v2 $xt(master) $track(lo)
set ysense5 $track(lo)
vg $s1 $track(hi)
H m2 0.805 3.165 $track(hi) 0.2
set yhit5 $track(hi)
v1 [cx M36 1] $yn
H m2 0.435 [expr {[cx M36 1] + 0.145}] $yn 0.2
set ylow5 $yn

# slave output
set y0 [expr {$yT7 + 0.3}]
row $y0 0 {{0.95 M29 1 M33 0.5} {2.65 M37 2 M38 1}}
set yT8 [expr {$y0 + 5.14}]
reach M38 0 $y0
reach M29 0 $yT8
reach M37 0 $yT8
out M33 M29 1
out M38 M37 1
R nwell -0.62 [expr {$y0 + 2.07}] [expr {$P + 0.62}] [expr {$yT8 + 0.92}]
ntap 0 $yT8 $P [expr {$yT8 + 0.3}]
set H [expr {$yT8 + 0.92}]
v1 [cx M33 0] [cy M33 0]
V m2 [cx M33 0] $ylow5 [cy M33 0] 0.2
v1 [cx M38 1] [cy M38 1]
V m2 [cx M38 1] $yhit5 [cy M38 1] 0.2
vg $s1 $track(lo)
H m2 0.805 [expr {$xt(rst_n) + 0.145}] $track(lo) 0.2
v2 $xt(rst_n) $track(lo)
set yrst6 $track(lo)
set yp [cy M29 1]
v2 $xt(slave_n) $yp
v1 [cx M29 1] $yp
H m2 [expr {$xt(slave_n) - 0.145}] 2.75 $yp 0.2
V m2 $s2 $track(hi) $yp 0.2
vg $s2 $track(hi)
set ysl6 $yp
set yhit [expr {$yp + 0.45}]
v1 [cx M37 1] $yhit
H m2 [expr {[cx M37 1] - 0.145}] 3.7 $yhit 0.2
v2 $xt(hit) $yhit

# trunks
set ymid(vdd) [list 0.77 [expr {$yT4 + 0.15}] [expr {$yT6 + 0.15}] [expr {$yT8 + 0.15}]]
set ymid(vss) [list [expr {$yT1 + 0.15}] [expr {$yT2 + 1.0}] [expr {$yT3 + 0.15}] [expr {$yT5 + 0.15}] [expr {$yT7 + 0.15}]]
foreach net {vdd vss} {
    foreach y $ymid($net) {stack $xt($net) $y 1 3 {0.15 0.15} {0.1 0.2}}
    V m3 $xt($net) [expr {[lindex $ymid($net) 0] - 0.2}] [expr {[lindex $ymid($net) end] + 0.2}] 0.2
}
foreach {net y1 y2} [list hold_n $yhn9 $yhn slave_n $ysl5 $ysl6 rst_n $yrst $yrst6 anode 0 $ydrain \
        sink_on [cy M2 g] $H sense_n $ysn $ysn2 sense $ysense $ysense5 hit $yhit $H \
        master $ymaster $ysense5 hold $yh9 $H] {
    V m3 $xt($net) [expr {$y1 == 0 ? 0 : $y1 - 0.145}] [expr {$y2 == $H ? $H : $y2 + 0.145}] 0.2
}

# rails in Metal4
H m4 0 $P $ybias 0.4
H m4 0 $P $yclear 0.4

# ports
foreach {name x y layer} [list vdd 1.2 0.77 m1 vss 3.5 [expr {$yT2 + 1.0}] m1 vex 2.9 [expr {$yvex + 0.8}] m1 \
        bias 1.2 $ybias m4 clear 2.9 $yclear m4 anode $xt(anode) 0.2 m3 dummy $xt(dummy) 0.2 m3 \
        hold $xt(hold) [expr {$H - 0.2}] m3 sink_on $xt(sink_on) [expr {$H - 0.2}] m3 hit $xt(hit) [expr {$H - 0.2}] m3] {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}
gds write $out/pixel.gds

# the stack: eleven tiles abutted in one orientation, a dummy tile at each end and the replica in the middle
load pixel_stack
box 0 0 0 0
set tiles {end 0 1 2 3 replica 4 5 6 7 end}
set strap 2.0
set i 0
foreach t $tiles {
    set x0 [expr {$i * $P}]
    getcell pixel child 0 0 parent [f $x0]um 0
    set xa [expr {$x0 + $xt(anode)}]
    set xd [expr {$x0 + $xt(dummy)}]
    # every anode leaves the edge by the same strap
    V m3 $xa [expr {-$strap}] 0 0.2
    if {$t eq "replica"} {
        # the replica's dummy gates and its sink_on to vdd
        stack $xd 0.77 1 3 {0.15 0.15} {0.1 0.2}
        stack [expr {$x0 + $xt(sink_on)}] [expr {$yT8 + 0.15}] 1 3 {0.15 0.15} {0.1 0.2}
    } else {
        # the dummy gates on the tile's own anode, below the edge
        V m3 $xd -0.8 0 0.2
        v2 $xa -0.6
        v2 $xd -0.6
        H m2 $xa $xd -0.6 0.2
    }
    if {$t eq "end"} {
        # a dummy tile's devices held off: anode on vex, hold on vdd, sink_on on vss
        stack $xa [expr {$yvex + 0.8}] 1 3 {0.15 0.15} {0.1 0.2}
        stack [expr {$x0 + $xt(hold)}] [expr {$yT8 + 0.15}] 1 3 {0.15 0.15} {0.1 0.2}
        stack [expr {$x0 + $xt(sink_on)}] [expr {$yT5 + 0.15}] 1 3 {0.15 0.15} {0.1 0.2}
    } else {
        set sep [expr {$t eq "replica" ? "_" : ""}]
        lappend ports anode$sep$t $xa [expr {0.1 - $strap}] m3
        lappend ports hold$sep$t [expr {$x0 + $xt(hold)}] [expr {$H - 0.2}] m3
        lappend ports hit$sep$t [expr {$x0 + $xt(hit)}] [expr {$H - 0.2}] m3
        if {$t ne "replica"} {lappend ports sink_on$t [expr {$x0 + $xt(sink_on)}] [expr {$H - 0.2}] m3}
    }
    incr i
}
# rails, labelled at the feed on the left
lappend ports vdd 1.2 0.77 m1 vss 3.5 [expr {$yT2 + 1.0}] m1 vex 2.9 [expr {$yvex + 0.8}] m1 bias 1.2 $ybias m4 \
    clear 2.9 $yclear m4
# each label on a shape of the top cell's own
foreach {name x y layer} $ports {
    R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}
gds write $out/pixel_stack.gds
quit -noprompt
