# the dac cell: unit array with its dummy ring, buses, steering rows, inverters and the PMOS mirror block
set gds [expr {[info exists env(DAC_GDS)] ? $env(DAC_GDS) : "build/layout/dac.gds"}]

# placement map, top row first
# R reference, C copy, S stack, B base leg, 0 to 6 binary legs, D dummy. Every leg is point-symmetric about
# the centre site, and point symmetry leaves one site over, which holds the dummy above the centre.
set map {
    {5 B C 5 6 B 6 B 5 4 6}
    {6 S 6 3 6 R 5 6 5 6 B}
    {4 6 5 6 4 R 4 2 S R 6}
    {B R 6 B 6 B 6 5 6 C 3}
    {6 R 1 6 3 6 R 4 6 5 6}
    {6 2 6 5 B 6 C 6 5 S B}
    {4 5 3 6 S 6 B 5 B 6 R}
    {B 6 5 6 4 D 6 B 4 5 6}
    {5 C 6 B 5 0 5 B 6 C 5}
    {6 5 4 B 6 R 4 6 5 6 B}
    {R 6 B 5 B 6 S 6 3 5 4}
    {B S 5 6 C 6 B 5 6 2 6}
    {6 5 6 4 R 6 3 6 1 R 6}
    {3 C 6 5 6 B 6 B 6 R B}
    {6 R S 2 4 R 4 6 5 6 4}
    {B 6 5 6 5 R 6 3 6 S 6}
    {6 4 5 B 6 B 6 5 C B 5}
}

# output tracks in metal5 over each core column and their metal4 buses above the array
# The steered nets move with every code, so a metal3 sheet on vss keeps them off iref and the cascode line,
# and the tracks and buses are spread apart. Grounded shields between them loaded the summing diode more
# than they took off the coupling.
set tracknets {C S B 0 1 2 3 4 5 6}
proc track_x {n} {expr {-4.3 + 1.26 * $n}}
proc busy {n} {expr {37.55 + 1.2 * $n}}

# painting helpers, in um
source [file join [file dirname [info script]] paint.tcl]
proc place {cell x y} {getcell $cell child 0 0 parent [f $x]um [f $y]um}
# substrate tap strip (hv p+ with a contact row and Metal1), horizontal or vertical
proc ptap {x1 y1 x2 y2} {
    R hvpsd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        R hvpsc [expr {$x1 + 0.1}] [expr {$y1 + 0.07}] [expr {$x2 - 0.1}] [expr {$y2 - 0.07}]
        R m1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
    } else {
        R hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.1}] [expr {$x2 - 0.07}] [expr {$y2 - 0.1}]
        R m1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
    }
}

# devices, centred on their origin
set U   [mk sg13_hv_nmos w 0.5 l 8 topc 1 botc 0]
set K   [mk sg13_hv_nmos w 0.5 l 2 topc 0 botc 1]
set IN  [mk sg13_hv_nmos w 1 l 0.45 topc 1 botc 0]
set IP  [mk sg13_hv_pmos w 2 l 0.45 topc 0 botc 1]
set P4  [mk sg13_hv_pmos w 4 l 2 topc 1 botc 0]
set P2  [mk sg13_hv_pmos w 2 l 2 topc 1 botc 0]
set N54 [mk sg13_hv_nmos w 4 l 2 nf 2 conn_gates 1 topc 1 botc 0]
set SW  [mk sg13_hv_nmos w 1 l 0.45 topc 1 botc 0]

load dac
box 0 0 0 0

# array of 19 x 13 sites, outer ring dummies
set PX 12.6
set PY 1.9
proc ux {j} {expr {5.0 + 12.6 * $j}}
proc uy {i} {expr {1.5 + 1.9 * $i}}
set xleft 0.0
set xright [expr {[ux 12] + 4.8}]

# a dummy unit: gate, source and drain on the substrate tap below
proc dummy {x y} {
    R m1 [expr {$x - 4.32}] [expr {$y - 0.275}] [expr {$x - 3.6}] [expr {$y + 0.455}]
    R m1 [expr {$x - 4.32}] [expr {$y - 1.0}] [expr {$x - 4.06}] [expr {$y + 0.085}]
    R m1 [expr {$x + 4.06}] [expr {$y - 1.0}] [expr {$x + 4.32}] [expr {$y + 0.085}]
}

for {set i 0} {$i < 19} {incr i} {
    for {set j 0} {$j < 13} {incr j} {
        set x [ux $j]; set y [uy $i]
        place $U $x $y
        if {$i == 0 || $i == 18 || $j == 0 || $j == 12} {
            dummy $x $y
            continue
        }
        set kind [lindex $map [expr {17 - $i}] [expr {$j - 1}]]
        set site($i,$j) $kind
        if {$kind eq "D"} {
            dummy $x $y
            continue
        }
        # source to the tap below
        R m1 [expr {$x - 4.32}] [expr {$y - 1.0}] [expr {$x - 4.06}] [expr {$y + 0.085}]
        if {$kind in {R S}} {
            # diode: drain to gate
            R m1 [expr {$x + 3.6}] [expr {$y - 0.275}] [expr {$x + 4.32}] [expr {$y + 0.455}]
        }
        if {$kind in {R C}} {
            if {$kind eq "C"} {set out($i,$j) [list C [expr {$x + 4.19}]]}
            continue
        }
        # cascode beside the unit, its diffusion level with the unit's
        place $K [expr {$x + 6.28}] [expr {$y - 0.19}]
        # mid node: a low bar between the unit's drain and the cascode's source, clear of the iref line above
        R m1 [expr {$x + 4.06}] [expr {$y - 0.275}] [expr {$x + 5.22}] [expr {$y + 0.005}]
        via 1 [expr {$x + 6.28}] [expr {$y - 0.565}] {0.15 0.105} {0.15 0.1}
        if {$kind eq "S"} {
            # cascode diode: drain to gate; the stack node is the mid node
            R m1 [expr {$x + 7.06}] [expr {$y - 0.645}] [expr {$x + 7.60}] [expr {$y - 0.275}]
            set out($i,$j) [list S [expr {$x + 4.64}]]
        } else {
            set out($i,$j) [list $kind [expr {$x + 7.47}]]
        }
    }
}

# the vss sheet over each core row, tied to the tap column on the left; it ends short of the cascode spine
set xcas [ux 12]
for {set i 1} {$i < 18} {incr i} {
    set y [uy $i]
    R m3 0.0 [expr {$y - 0.8}] [expr {$xcas - 0.75}] [expr {$y + 0.6}]
    via 1 0.15 $y {0.15 0.15} {0.2 0.2}
    via 2 0.15 $y {0.2 0.2} {0.15 0.15}
}
# each site's output: vias up from its drain through a hole in the sheet, and an M4 stub left to its net's
# track, where a via4 lands on it
proc hole {x y} {
    box values [f [expr {$x - 0.45}]]um [f [expr {$y - 0.45}]]um [f [expr {$x + 0.45}]]um [f [expr {$y + 0.45}]]um
    erase m3
}
foreach key [array names out] {
    lassign [split $key ,] i j
    lassign $out($key) net xd
    set n [lsearch $tracknets $net]
    set y [expr {[uy $i] - 0.095}]
    set xt [expr {[ux $j] + [track_x $n]}]
    hole $xd $y
    via 1 $xd $y {0.13 0.12} {0.31 0.12}
    via 2 $xd $y {0.31 0.12} {0.2 0.2}
    via 3 $xd $y {0.2 0.2} {0.1 0.1}
    H m4 [expr {$xt - 0.15}] [expr {$xd + 0.145}] $y 0.2
    R via4 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    if {![info exists low($j,$n)] || $i < $low($j,$n)} {set low($j,$n) $i}
}
# tracks up to their buses
foreach key [array names low] {
    lassign [split $key ,] j n
    set xt [expr {[ux $j] + [track_x $n]}]
    V m5 $xt [expr {[uy $low($key)] - 0.245}] [expr {[busy $n] + 0.15}] 0.2
    R via4 [expr {$xt - 0.1}] [expr {[busy $n] - 0.1}] [expr {$xt + 0.1}] [expr {[busy $n] + 0.1}]
    lappend busx($n) $xt
}
# row lines: the units' gate strips joined in Metal1 into iref (bridged in Metal2 over the stack units and the
# dummy, whose gates are on other nets), the cascodes' gates in Metal2; spines in the ring columns
set xiref [ux 0]
for {set i 1} {$i < 18} {incr i} {
    set y [uy $i]
    set yi [expr {$y + 0.375}]
    set x1 [expr {[ux 1] - 3.98}]
    for {set j 1} {$j < 12} {incr j} {
        if {$site($i,$j) in {S D}} {
            set x [ux $j]
            H m1 $x1 [expr {$x - 4.75}] $yi 0.16
            via 1 [expr {$x - 4.9}] $yi {0.15 0.105} {0.15 0.1}
            via 1 [expr {$x + 4.77}] $yi {0.15 0.105} {0.15 0.1}
            H m2 [expr {$x - 5.05}] [expr {$x + 4.92}] $yi 0.2
            set x1 [expr {$x + 4.52}]
        }
    }
    H m1 $x1 [expr {[ux 11] + 3.98}] $yi 0.16
    via 1 [expr {[ux 1] - 4.4}] $yi {0.15 0.105} {0.15 0.1}
    H m1 [expr {[ux 1] - 4.4}] [expr {[ux 1] - 3.98}] $yi 0.16
    H m2 [expr {$xiref - 0.1}] [expr {[ux 1] - 4.25}] $yi 0.2
    H m2 [expr {[ux 1] + 6.13}] [expr {$xcas + 0.15}] [expr {$y - 0.565}] 0.2
    R via2 [expr {$xcas - 0.1}] [expr {$y - 0.665}] [expr {$xcas + 0.1}] [expr {$y - 0.465}]
}
V m2 $xiref [expr {[uy 1] + 0.225}] [expr {[uy 17] + 0.525}] 0.2

# substrate taps: a row of them under every row of sites and one above, joined at both sides
for {set i 0} {$i <= 19} {incr i} {
    set y [expr {[uy $i] - 1.01}]
    ptap $xleft [expr {$y - 0.15}] [expr {$xright + 0.3}] [expr {$y + 0.15}]
}

# steering: sum side in row A, dump side in row B, inverters above
set yA [expr {[busy 9] + 2.05}]
set yB [expr {$yA + 3.0}]
set y0 [expr {$yB + 1.2}]
set cN [expr {$y0 + 1.6}]
set cP [expr {$y0 + 4.35}]
set yg [expr {$y0 + 2.725}]
set yvdd [expr {$y0 + 6.2}]
foreach y [list $yA $yB] {ptap $xleft [expr {$y - 1.6}] [expr {$xright + 0.3}] [expr {$y - 1.3}]}
ptap $xleft $y0 [expr {$xright + 0.3}] [expr {$y0 + 0.3}]
ptap $xleft 0.34 [expr {$xleft + 0.3}] [expr {$y0 + 0.3}]
ptap $xright 0.34 [expr {$xright + 0.3}] [expr {$y0 + 7.0}]

# the cascode spine runs up to the PMOS block; the copy bus leaves the array at xcopy
set xcopy [expr {$xcas + 2.3}]
set xsum 136.35
set xdump 139.65
set blocked [list $xcas $xcopy]

# a steering switch with its diffusion from xl and its top edge 0.25 above yc; its drain goes up to the row's
# rail, its source down to a rail of its own, its gate strip left to xg
proc steer {xl yc xg} {
    global SW
    set xc [expr {$xl + 0.565}]
    place $SW $xc [expr {$yc - 0.25}]
    set xd [expr {$xc - 0.415}]
    set xs [expr {$xc + 0.415}]
    via 1 $xd [expr {$yc - 0.095}] {0.13 0.1} {0.1 0.1}
    V m2 $xd [expr {$yc - 0.245}] [expr {$yc + 0.95}] 0.2
    via 1 $xs [expr {$yc - 0.095}] {0.13 0.1} {0.1 0.1}
    V m2 $xs [expr {$yc - 1.0}] [expr {$yc + 0.055}] 0.2
    H m1 [expr {$xg - 0.15}] $xs [expr {$yc + 0.375}] 0.16
    via 1 $xg [expr {$yc + 0.375}] {0.15 0.105} {0.3 0.15}
    via 2 $xg [expr {$yc + 0.375}] {0.3 0.15} {0.15 0.15}
    return $xs
}
# the first x from x1 that keeps a Metal3 column clear of the verticals in blocked and of the Metal5 tracks
# that pass bus n
proc clear_x {x1 x2 n} {
    global busx blocked
    set taken $blocked
    foreach m [array names busx] {if {$m > $n} {set taken [concat $taken $busx($m)]}}
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach t $taken {if {abs($x - $t) < 0.55} {set ok 0; break}}
        if {$ok} {return $x}
    }
    error "no clear column for bus $n between $x1 and $x2"
}

# the slices end just left of the sum column, which keeps the sum and dump rails short
set cursor 100.0
set inv_first {}
foreach leg {6 5 4 3 2 1 0 B} {
    set xl [expr {$cursor + 3.2}]
    set xr [expr {$xl + 1.13}]
    set cx [expr {$xl - 2.5}]
    set bx [expr {$xl - 1.3}]
    set n [lsearch $tracknets $leg]
    set xs [steer $xl $yA $cx]
    set xj [clear_x [expr {$xl - 2.0}] [expr {$xr + 0.2}] $n]
    set ys [list $yA]
    if {$leg ne "B"} {
        steer $xl $yB $bx
        lappend ys $yB
        # inverter: NMOS over row B, PMOS in the well above; input on code_k, output down to the dump gate
        set xi [expr {$bx - 0.415}]
        if {$inv_first eq ""} {set inv_first $xi}
        place $IN $xi $cN
        place $IP $xi $cP
        V m1 $xi [expr {$cN + 0.545}] [expr {$cP - 1.045}] 0.3
        H m1 [expr {$cx - 0.15}] $xi $yg 0.3
        via 1 $cx $yg {0.15 0.15} {0.3 0.15}
        via 2 $cx $yg {0.3 0.15} {0.15 0.15}
        R m1 [expr {$xi - 0.545}] [expr {$y0 + 0.1}] [expr {$xi - 0.285}] [expr {$cN + 0.335}]
        R m1 [expr {$xi - 0.545}] [expr {$cP - 0.835}] [expr {$xi - 0.285}] [expr {$yvdd + 0.1}]
        via 1 $bx $cN {0.13 0.1} {0.1 0.15}
        via 1 $bx $cP {0.13 0.1} {0.1 0.15}
        V m2 $bx [expr {$cN - 0.15}] [expr {$cP + 0.15}] 0.2
        via 2 $bx $cN {0.1 0.15} {0.15 0.15}
        V m3 $bx [expr {$yB + 0.225}] [expr {$cN + 0.15}] 0.2
        V m3 $cx [expr {$yA + 0.225}] [expr {$yg + 0.15}] 0.2
        set label(code$leg) [list $cx [expr {$yg - 0.5}] m3]
    } else {
        # M7's gate on vdd
        V m3 $cx [expr {$yA + 0.225}] [expr {$yvdd + 0.15}] 0.2
        via 1 $cx $yvdd {0.15 0.15} {0.3 0.15}
        via 2 $cx $yvdd {0.3 0.15} {0.15 0.15}
    }
    # source rails of both rows, and the column that takes them down to the leg's bus
    foreach y $ys {
        H m2 [expr {min($xs, $xj) - 0.15}] [expr {max($xs, $xj) + 0.15}] [expr {$y - 0.9}] 0.2
        R via2 [expr {$xj - 0.1}] [expr {$y - 1.0}] [expr {$xj + 0.1}] [expr {$y - 0.8}]
    }
    V m3 $xj [expr {[busy $n] - 0.15}] [expr {[lindex $ys end] - 0.75}] 0.2
    via 3 $xj [busy $n] {0.1 0.15} {0.15 0.15}
    lappend busx($n) $xj
    set cursor $xr
}
if {$cursor > $xsum - 0.7} {error "the steering rows run into the sum column"}
# drain rails: sum along row A, dump along row B
H m2 [expr {$inv_first - 2.0}] [expr {$xsum + 0.15}] [expr {$yA + 0.85}] 0.2
H m2 [expr {$inv_first - 2.0}] [expr {$xdump + 0.15}] [expr {$yB + 0.85}] 0.2

# pmos block: 1:2 mirror and dump diode interdigitated, end dummies, then M3 and M4
# order, left to right: dummy, M53, M52, M55, M53, M53, M55, M52, M53, dummy, M3, M4
set yP [expr {$y0 + 9.05}]
set xP0 121.5
set lsum [expr {$y0 + 11.9}]
set lbias [expr {$y0 + 12.5}]
set ldump [expr {$y0 + 13.1}]
set order {D B A C B B C A B D M3 M4}
set p 0
foreach dev $order {
    set x [expr {$xP0 + 3.3 * $p}]
    incr p
    set w [expr {$dev in {M3 M4} ? 2 : 4}]
    place [expr {$w == 2 ? $P2 : $P4}] $x $yP
    set top [expr {$yP + $w / 2. - 0.165}]
    set gate [expr {$yP + $w / 2. + 0.125}]
    # source to the vdd rail below
    R m1 [expr {$x - 1.32}] [expr {$yvdd - 0.1}] [expr {$x - 1.06}] [expr {$yP - $w / 2. + 0.1}]
    if {$dev eq "D"} {
        R m1 [expr {$x + 1.06}] [expr {$yvdd - 0.1}] [expr {$x + 1.32}] [expr {$yP - $w / 2. + 0.1}]
        R m1 [expr {$x + 0.78}] [expr {$top - 0.3}] [expr {$x + 1.32}] [expr {$gate + 0.08}]
        continue
    }
    switch $dev {
        A  {set g $lsum; set d $lsum}
        B  {set g $lsum; set d $lbias}
        C  {set g $ldump; set d $ldump}
        M3 {set g $ldump; set d $ldump}
        M4 {set g $ldump; set d $lsum}
    }
    via 1 $x $gate {0.15 0.105} {0.1 0.15}
    V m2 $x [expr {$gate - 0.15}] [expr {$g + 0.15}] 0.2
    via 2 $x $g {0.1 0.15} {0.15 0.15}
    via 1 [expr {$x + 1.19}] [expr {$top - 0.3}] {0.13 0.1} {0.1 0.15}
    V m2 [expr {$x + 1.19}] [expr {$top - 0.45}] [expr {$d + 0.15}] 0.2
    via 2 [expr {$x + 1.19}] $d {0.1 0.15} {0.15 0.15}
}
H m3 [expr {$xP0 + 3.3 - 0.15}] [expr {$xP0 + 3.3 * 8 + 0.15}] $lsum 0.3
H m3 [expr {$xP0 + 3.3 + 1.19 - 0.15}] 167.03 $lbias 0.3
H m3 [expr {$xP0 + 3.3 * 3 - 0.15}] [expr {$xP0 + 3.3 * 6 + 1.34}] $ldump 0.3
# M3 and M4: copy on the upper line over them, cascode on the lower
set x10 [expr {$xP0 + 33.0}]
set x11 [expr {$xP0 + 36.3}]
H m3 [expr {$x10 - 0.15}] [expr {$xcopy + 0.15}] $ldump 0.3
H m3 [expr {$xcas - 0.15}] [expr {$x11 + 1.34}] $lsum 0.3
# nwell over the inverters' PMOS, the vdd tap rail and the PMOS block
R nwell [expr {$inv_first - 1.7}] [expr {$y0 + 2.72}] [expr {$xright - 1.2}] [expr {$y0 + 7.0}]
R nwell [expr {$xP0 - 2.0}] [expr {$y0 + 6.5}] [expr {$xright - 1.2}] [expr {$yP + 2.9}]
R hvnsd [expr {$inv_first - 1.0}] [expr {$yvdd - 0.15}] [expr {$xright - 2.0}] [expr {$yvdd + 0.15}]
R hvnsc [expr {$inv_first - 0.9}] [expr {$yvdd - 0.08}] [expr {$xright - 2.1}] [expr {$yvdd + 0.08}]
R m1 [expr {$inv_first - 1.0}] [expr {$yvdd - 0.1}] [expr {$xright - 2.0}] [expr {$yvdd + 0.1}]

# sum and dump down to their steering rows, cascode and copy down to the array
V m3 $xsum [expr {$yA + 0.7}] [expr {$lsum + 0.15}] 0.2
R via2 [expr {$xsum - 0.1}] [expr {$yA + 0.75}] [expr {$xsum + 0.1}] [expr {$yA + 0.95}]
via 2 $xdump [expr {$yB + 0.85}] {0.15 0.1} {0.3 0.15}
via 3 $xdump [expr {$yB + 0.85}] {0.3 0.15} {0.15 0.15}
V m4 $xdump [expr {$yB + 0.7}] [expr {$ldump + 0.15}] 0.2
via 3 $xdump $ldump {0.15 0.15} {0.1 0.15}
V m3 $xcas [expr {[uy 1] - 0.715}] [expr {$lsum + 0.15}] 0.2
via 4 $xcopy [busy 0] {0.15 0.15} {0.1 0.15}
V m5 $xcopy [expr {[busy 0] - 0.15}] [expr {$ldump + 0.15}] 0.2
via 4 $xcopy $ldump {0.2 0.2} {0.1 0.15}
via 3 $xcopy $ldump {0.15 0.15} {0.2 0.2}
lappend busx(0) $xcopy

# M54, the master diode that drives bias, beside the block on the right-hand tap column
set x54 164.5
place $N54 $x54 $yP
R m1 [expr {$x54 - 0.13}] [expr {$yP - 2.6}] [expr {$x54 + 0.13}] [expr {$yP - 1.9}]
R m1 [expr {$xright + 0.05}] [expr {$yP - 2.7}] [expr {$x54 + 0.13}] [expr {$yP - 2.5}]
foreach x [list [expr {$x54 - 2.38}] $x54 [expr {$x54 + 2.38}]] {
    if {$x == $x54} {
        set yv [expr {$yP + 2.125}]
        via 1 $x $yv {0.15 0.105} {0.1 0.15}
    } else {
        set yv [expr {$yP + 1.5}]
        via 1 $x $yv {0.13 0.1} {0.1 0.15}
    }
    V m2 $x [expr {$yv - 0.15}] [expr {$lbias + 0.15}] 0.2
    via 2 $x $lbias {0.1 0.15} {0.15 0.15}
}

# buses
foreach n [array names busx] {
    set xs [lsort -real $busx($n)]
    H m4 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] [busy $n] 0.3
}
# ports
set label(vss) [list [expr {[ux 0] - 4.19}] [expr {[uy 5] - 0.6}] m1]
set label(vdd) [list [expr {$xP0 - 1.19}] [expr {$yvdd + 0.35}] m1]
set label(iref) [list $xiref 20.0 m2]
set label(bias) [list 166.0 $lbias m3]
foreach name [array names label] {
    lassign $label($name) x y layer
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
}

gds write $gds
quit -noprompt
