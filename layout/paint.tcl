# painting helpers shared by the layout scripts, in um
proc f {v} {format %.3f $v}
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc H {layer x1 x2 y w} {R $layer $x1 [expr {$y - $w / 2.}] $x2 [expr {$y + $w / 2.}]}
proc V {layer x y1 y2 w} {R $layer [expr {$x - $w / 2.}] $y1 [expr {$x + $w / 2.}] $y2}
# a via cut (0.2 square, one 0.19 cut) with pads of the given half sizes on the metals below and above
proc via {n x y {lo {0.15 0.15}} {hi {0.15 0.15}}} {
    set metals {m1 m2 m3 m4 m5}
    lassign $lo lx ly; lassign $hi hx hy
    R [lindex $metals [expr {$n - 1}]] [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    R [lindex $metals $n] [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc mk {type args} {
    set p [sg13g2::${type}_defaults]
    dict set p guard 0
    dict set p viasrc 0
    dict set p viadrn 0
    dict set p viagate 0
    dict set p doports 0
    foreach {k v} $args {dict set p $k $v}
    return [magic::gencell_makecell sg13g2::$type {*}$p]
}
