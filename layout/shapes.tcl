# drawing procedures shared by the throw and the bypass stack, in um

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    erase $layer
}

# wires: a horizontal or vertical run of the given width
proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via stack between two metals (li m1 m2 m3 m4 m5) on a square pad centred at x y
proc stack {x y from to {size 0.5}} {
    set metals {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set half [expr {$size / 2.0}]
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        set cut [lindex $cuts $i]
        set h $half
        if {$cut eq "via4"} {set h [expr {max($half, 0.7)}]}
        rect [lindex $metals $i] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        rect [lindex $metals [expr {$i + 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        set cut [lindex $cuts $i]
        set h $half
        if {$cut eq "via4"} {set h [expr {max($half, 0.7)}]}
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# port label on a metal, at a point that the metal covers
proc port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# one kit device, its origin at x y
proc place {name generator x y args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# nfet_g5v0d10v5 geometry, as the kit's generator draws it with guard 1
proc fet_pitch {l} {return [expr {$l + 0.29}]}
proc fet_stripe {x nf l k} {return [expr {$x + ($k - $nf / 2.0) * [fet_pitch $l]}]}
proc fet_ring_x {nf l} {return [expr {$nf * [fet_pitch $l] / 2.0 + 0.67}]}
proc fet_ring_y {w} {return [expr {$w / 2.0 + 0.965}]}

proc fet {name x y w l nf} {
    place $name sky130_fd_pr__nfet_g5v0d10v5 $x $y w $w l $l nf $nf guard 1
    # the generator contacts each finger's gate apart, so both gate rows are joined on metal 1
    set x1 [expr {[fet_stripe $x $nf $l 0] + 0.165}]
    set x2 [expr {[fet_stripe $x $nf $l $nf] - 0.165}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side * ($w / 2.0 + 0.16)}]
        set y2 [expr {$y + $side * ($w / 2.0 + 0.39)}]
        rect m1 $x1 $y1 $x2 $y2
    }
}

# the gate row's centre, above (1) or below (-1) the fingers
proc fet_gate_y {y w side} {return [expr {$y + $side * ($w / 2.0 + 0.275)}]}

# metal 1 over the guard ring's top and bottom sides, which the generator leaves in li
proc fet_ring_metal {x y w l nf} {
    set rx [fet_ring_x $nf $l]
    set ry [fet_ring_y $w]
    foreach side {1 -1} {
        set yc [expr {$y + $side * $ry}]
        rect m1 [expr {$x - $rx + 0.3}] [expr {$yc - 0.15}] [expr {$x + $rx - 0.3}] [expr {$yc + 0.15}]
        rect mcon [expr {$x - $rx + 0.4}] [expr {$yc - 0.085}] [expr {$x + $rx - 0.4}] [expr {$yc + 0.085}]
    }
}

# via 1 on stripes k0, k0+2, ... of a device over y1..y2
proc fet_straps {x nf l k0 y1 y2} {
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set xs [fet_stripe $x $nf $l $k]
        rect via1 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] $y2
    }
}

# a res_high_po drawn as segments side by side, joined in series at alternate ends.
# returns the two terminals' centres as {x1 y1 x2 y2}, both on metal 1
proc resistor {name x y w length segments} {
    set type [dict get {0.35 0p35 0.69 0p69 1.41 1p41} $w]
    set each [expr {$length / $segments}]
    place $name sky130_fd_pr__res_high_po_$type $x $y w $w l $each nx $segments snake 0 guard 0
    set pitch [expr {$w + 0.48}]
    set half [expr {$each / 2.0 + 1.0}]
    set x0 [expr {$x - ($segments - 1) * $pitch / 2.0}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set side [expr {$k % 2 ? -1 : 1}]
        set xa [expr {$x0 + $k * $pitch}]
        rect m1 $xa [expr {$y + $side * $half - 0.3}] [expr {$xa + $pitch}] [expr {$y + $side * $half + 0.3}]
    }
    set last [expr {$x0 + ($segments - 1) * $pitch}]
    set end [expr {($segments - 1) % 2 ? -1 : 1}]
    return [list $x0 [expr {$y - $half}] $last [expr {$y + $end * $half}]]
}

# substrate or p-well tap ring on the given box, wide enough for the thick-oxide rules
proc tap_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mvpsd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mvpsc [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mvpsd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mvpsc [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}
