source [file join [file dirname [info script]] shapes.tcl]

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
snap internal
cellname create trsw_throw
load trsw_throw

# routing: the supplies and the shunt stack's bias nets each have a metal 3 track above the series
# stack, reached through metal 4 risers left of the stacks and metal 2 drops from the resistors.
# the RF nets and the series bias nodes have none, because a track's capacitance to the substrate
# adds to the loss
set tracks {VSS GS GH GHC VDDH DNWH BH1 BH2 BH3 BH4
    GH1 GH2 GH3 GH4}
set track_y0 16.0
array set reach {}
set risers 0
proc track_y {net} {
    global tracks track_y0
    return [expr {$track_y0 + [lsearch $tracks $net]}]
}
proc drop {net x y layer} {
    global reach
    set ty [track_y $net]
    vwire $layer $x $y $ty 0.5
    if {$layer eq "m4"} {stack $x $ty m3 m4} else {stack $x $ty m2 m3}
    lappend reach($net) $x
}

# a pin on metal 2 or metal 3 at y, carried left to its own riser
proc exit_left {net x y layer {width 0.5}} {
    global risers riser_x0
    set rx [expr {$riser_x0 - $risers}]
    incr risers
    hwire $layer $rx $x $y $width
    stack $rx $y $layer m4
    drop $net $rx $y m4
}

# a stack of devices in rows, first row on top. each row is one device in its own p-well, with its
# drain on the odd stripes under the upper plate and its source on the even stripes under the lower
# plate. plates are metals 3 to 5 of the net between two rows, so the RF current runs straight
# down through them. a stack whose gate and body resistors sit beside it ends its gate and body
# lines at x_gate and x_body instead of on risers
proc fet_stack {prefix x y_top pitch halves w nf nodes gates bodies {x_gate ""} {x_body ""}} {
    set l 0.5
    set half_pitch [expr {2 * [fet_ring_x $nf $l] + 1.16}]
    set ry [fet_ring_y $w]
    set rows {}
    foreach gate $gates body $bodies {
        set n [llength $rows]
        set yc [expr {$y_top - $n * $pitch}]
        lappend rows $yc
        set centres {}
        for {set h 0} {$h < $halves} {incr h} {
            lappend centres [expr {$x + ($h - ($halves - 1) / 2.0) * $half_pitch}]
        }
        foreach xc $centres h [lrange {A B} 0 [expr {$halves - 1}]] {
            set name $prefix[expr {$n + 1}]
            if {$halves > 1} {append name $h}
            fet $name $xc $yc $w $l $nf
            fet_ring_metal $xc $yc $w $l $nf
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [fet_stripe $xc $nf $l $k]
                # metal 2 doubles each stripe only under its own plate, so that no drain and source
                # stripes run side by side on metal 2, which would add to the off capacitance
                if {$k % 2} {
                    set y1 [expr {$yc + 0.3}]
                    set y2 [expr {$yc + $w / 2.0}]
                    set via_y1 [expr {$yc + 1.3}]
                    set via_y2 [expr {$yc + $w / 2.0 - 0.2}]
                } else {
                    set y1 [expr {$yc - $w / 2.0}]
                    set y2 [expr {$yc - 0.3}]
                    set via_y1 [expr {$yc - $w / 2.0 + 0.2}]
                    set via_y2 [expr {$yc - 1.3}]
                }
                vwire m2 $xs $y1 $y2 0.4
                rect via1 [expr {$xs - 0.15}] [expr {max($y1, $yc - $w / 2.0 + 0.15)}] [expr {$xs + 0.15}] [expr {min($y2, $yc + $w / 2.0 - 0.15)}]
                rect via2 [expr {$xs - 0.15}] $via_y1 [expr {$xs + 0.15}] $via_y2
            }
            for {set k 2} {$k < $nf} {incr k 5} {
                set xg [expr {[fet_stripe $xc $nf $l $k] + [fet_pitch $l] / 2.0}]
                rect via1 [expr {$xg - 0.2}] [expr {$yc + $w / 2.0 + 0.16}] [expr {$xg + 0.2}] [expr {$yc + $w / 2.0 + 0.46}]
            }
            set rx [fet_ring_x $nf $l]
            for {set xb [expr {$xc - $rx + 1.0}]} {$xb < $xc + $rx - 1.0} {set xb [expr {$xb + 3.0}]} {
                rect via1 [expr {$xb - 0.2}] [expr {$yc - $ry - 0.15}] [expr {$xb + 0.2}] [expr {$yc - $ry + 0.15}]
            }
        }
        set left [expr {[lindex $centres 0] - [fet_ring_x $nf $l]}]
        set right [expr {[lindex $centres end] + [fet_ring_x $nf $l]}]
        # gate line over the upper gate row, body line over the lower ring side
        set gy [expr {$yc + $w / 2.0 + 0.31}]
        hwire m2 [expr {$left + 0.5}] [expr {$right - 0.5}] $gy 0.3
        if {$x_gate eq ""} {
            exit_left $gate [expr {$left + 0.5}] $gy m2 0.3
        } else {
            hwire m2 $x_gate [expr {$left + 0.5}] $gy 0.3
        }
        hwire m2 [expr {$left + 0.3}] [expr {$right - 0.3}] [expr {$yc - $ry}] 0.4
        if {$x_body eq ""} {
            exit_left $body [expr {$left + 0.3}] [expr {$yc - $ry}] m2 0.4
        } else {
            hwire m2 $x_body [expr {$left + 0.3}] [expr {$yc - $ry}] 0.4
            port $body m2 [expr {$left + 0.3}] [expr {$yc - $ry}]
        }
    }

    # plates between the rows, and the outer two
    set left [expr {$x - $halves * $half_pitch / 2.0}]
    set right [expr {$x + $halves * $half_pitch / 2.0}]
    set tops [list [expr {[lindex $rows 0] + $ry + 0.8}]]
    set bottoms {}
    foreach yc $rows {
        lappend bottoms [expr {$yc + 1.0}]
        lappend tops [expr {$yc - 1.0}]
    }
    lappend bottoms [expr {[lindex $rows end] - $ry - 0.8}]
    set plates {}
    foreach net $nodes top $tops bottom $bottoms {
        lappend plates [list $net $left $bottom $right $top]
    }
    return [list $rows $plates [expr {$w / 2.0 + 0.31}]]
}

proc plate {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    rect via4 [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}]
}

# deep n-well with its ring and its p-well openings, inside a substrate guard ring. the ring
# leaves on a riser, or on metal 2 to x_exit where its resistor sits beside it
proc wells {net openings margin {x_exit ""}} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach opening $openings {
        lassign $opening a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set dnw [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    rect nwell {*}$dnw
    foreach opening $openings {
        unpaint nwell {*}$opening
    }
    box values [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
    sky130::mvdeep_nwell_draw
    set ring_y [expr {[lindex $dnw 3] + 0.03}]
    rect m1 [expr {[lindex $dnw 0] + 0.5}] [expr {$ring_y - 0.15}] [expr {[lindex $dnw 2] - 0.5}] [expr {$ring_y + 0.15}]
    rect mcon [expr {[lindex $dnw 0] + 0.6}] [expr {$ring_y - 0.085}] [expr {[lindex $dnw 2] - 0.6}] [expr {$ring_y + 0.085}]
    stack [expr {[lindex $dnw 0] + 1.0}] $ring_y m1 m2
    if {$x_exit eq ""} {
        exit_left $net [expr {[lindex $dnw 0] + 1.0}] $ring_y m2
    } else {
        hwire m2 $x_exit [expr {[lindex $dnw 0] + 1.0}] $ring_y 0.5
        port $net m2 [expr {[lindex $dnw 0] + 1.0}] $ring_y
    }
    set guard [list [expr {[lindex $dnw 0] - 2.5}] [expr {[lindex $dnw 1] - 2.5}] [expr {[lindex $dnw 2] + 2.5}] [expr {[lindex $dnw 3] + 2.5}]]
    tap_ring {*}$guard
    foreach y [list [lindex $guard 1] [lindex $guard 3]] {
        rect m1 [expr {[lindex $guard 0] + 0.5}] [expr {$y - 0.15}] [expr {[lindex $guard 2] - 0.5}] [expr {$y + 0.15}]
        rect mcon [expr {[lindex $guard 0] + 0.6}] [expr {$y - 0.085}] [expr {[lindex $guard 2] - 0.6}] [expr {$y + 0.085}]
    }
    return $guard
}

set well_list [open $output/trsw_throw.wells w]

# p-well opening beyond each device's guard ring, and deep n-well beyond the openings. both well
# junctions load the stack, so the margins are kept small
set pwell_margin 0.6
set dnwell_margin 1.1

# series stack, ANT on top; each device is two halves of 12.5 um fingers
set series_fingers 56
set series_pitch 19.0
set series_ring [fet_ring_x $series_fingers 0.5]
set series_opening [expr {2 * $series_ring + 0.58 + $pwell_margin}]
set series_edge [expr {$series_opening + $dnwell_margin + 2.5}]
set riser_x0 [expr {-$series_edge - 20.5}]
set body_x [expr {-$series_edge - 4.5}]
set gate_x [expr {-$series_edge - 10.0}]
set body_span [expr {7 * 0.83}]
lassign [fet_stack MS 0 0 $series_pitch 2 12.5 $series_fingers {ANT NS1 NS2 NS3 RF} {GS1 GS2 GS3 GS4} {BS1 BS2 BS3 BS4} $gate_x [expr {$body_x + $body_span / 2.0}]] series_rows series_plates gate_offset
set half [expr {[fet_ring_y 12.5] + $pwell_margin}]
set openings {}
foreach yc $series_rows {
    lappend openings [list -$series_opening [expr {$yc - $half}] $series_opening [expr {$yc + $half}]]
}
set series_guard [wells DNWS $openings $dnwell_margin [expr {-$series_edge - 2.0}]]
foreach net {BS1 BS2 BS3 BS4} opening $openings {
    puts $well_list "DNWS $net $opening"
}

# shunt stack below, RF on top
set shunt_top [expr {[lindex $series_guard 1] - 2.6 - 2.5 - $dnwell_margin - $pwell_margin - [fet_ring_y 10]}]
lassign [fet_stack MH 0 $shunt_top 16.0 1 10 36 {RF NH1 NH2 NH3 VSS} {GH1 GH2 GH3 GH4} {BH1 BH2 BH3 BH4}] shunt_rows shunt_plates
set half [expr {[fet_ring_y 10] + $pwell_margin}]
set shunt_opening [expr {[fet_ring_x 36 0.5] + $pwell_margin}]
set openings {}
foreach yc $shunt_rows {
    lappend openings [list -$shunt_opening [expr {$yc - $half}] $shunt_opening [expr {$yc + $half}]]
}
set shunt_guard [wells DNWH $openings $dnwell_margin]
set shunt_edge [lindex $shunt_guard 2]
foreach net {BH1 BH2 BH3 BH4} opening $openings {
    puts $well_list "DNWH $net $opening"
}
close $well_list

# plates. the shunt stack's RF plate hangs from the series stack's on a narrow metal 5 strap,
# because a plate over the gap between the stacks loads RF with about 20 fF to the substrate
set plates [concat $series_plates $shunt_plates]
lassign [lindex $series_plates 4] net x1 y1 x2 y2
lassign [lindex $shunt_plates 0] net sx1 sy1 sx2 sy2
rect m5 -4.0 [expr {$sy2 - 1.0}] 4.0 [expr {$y1 + 1.0}]
lassign [lindex $plates end] net vx1 vy1 vx2 vy2
set plates [lreplace $plates end end [list VSS $vx1 [expr {[lindex $shunt_guard 1] - 0.3}] $vx2 $vy2]]
foreach entry $plates {
    lassign $entry net x1 y1 x2 y2
    plate $x1 $y1 $x2 $y2
    if {![info exists plate_of($net)]} {set plate_of($net) [list $x1 $y1 $x2 $y2]}
}
foreach entry [lrange $plates 0 4] {
    set series_plate([lindex $entry 0]) [lrange $entry 1 end]
}
foreach entry [lrange $plates 5 end] {
    set shunt_plate([lindex $entry 0]) [lrange $entry 1 end]
}

# shunt source plate onto the guard ring below it
set gy [lindex $shunt_guard 1]
for {set xv [expr {$vx1 + 1.0}]} {$xv < $vx2 - 1.0} {set xv [expr {$xv + 2.0}]} {
    stack $xv $gy m1 m3
}

# the shunt source plate reaches the ground track from just above the guard ring
exit_left VSS [expr {[lindex $plate_of(VSS) 0] + 0.5}] [expr {$gy + 1.2}] m3
port ANT m5 0 [expr {[lindex $plate_of(ANT) 3] - 0.3}]
port RF m5 0 [expr {[lindex $plate_of(RF) 3] - 0.3}]
port VSS m5 0 [expr {[lindex $plate_of(VSS) 1] + 0.3}]

# series bias resistors left of the stack, each next to the node that it biases. a gate, p-well or
# deep n-well node's capacitance to the substrate costs loss, about 2 mdB/fF on the common gate
# node and 0.5 to 1 mdB/fF on the others at ss_1v62_85, while the far ends (the drive, ground and
# VDDH) may run anywhere

# deep n-well resistor beside the ring's end, folded low to fit under the tracks and clear of the
# first row's resistors
set ring_y [expr {[lindex $series_guard 3] - 2.5 + 0.03}]
set fold [expr {99.39 / 16.0}]
set low [expr {max($ring_y, [lindex $series_rows 0] + 10.6)}]
lassign [resistor RDNWS [expr {-$series_edge - 2.0 - 7.5 * 0.83}] [expr {$low + $fold / 2.0 + 1.0}] 0.35 99.39 16] xa ya xb yb
stack $xb $yb m1 m2
vwire m2 $xb [expr {$ring_y - 0.25}] [expr {$yb + 0.25}] 0.5
stack $xa $ya m1 m2
exit_left VDDH $xa $ya m2

# p-well resistors, each body line running straight into its own
foreach yc $series_rows n {1 2 3 4} {
    set yt [expr {$yc - [fet_ring_y 12.5]}]
    lassign [resistor RBS$n $body_x [expr {$yt + 99.39 / 16.0 + 1.0}] 0.35 99.39 8] xa ya xb yb
    stack $xb $yb m1 m2
    stack $xa $ya m1 m2
    exit_left VSS $xa $ya m2
}

# gate resistors on a short common trunk, with the common resistor alongside
set trunk_x [expr {$gate_x - 2.5}]
set ends {}
foreach yc $series_rows n {1 2 3 4} {
    set gy [expr {$yc + $gate_offset}]
    lassign [resistor RGS$n $gate_x [expr {$gy - 3.095}] 0.69 4.19 1] xa ya xb yb
    stack $xb $yb m1 m2
    stack $xa $ya m1 m4
    hwire m4 $trunk_x $xa $ya 0.3
    lappend ends $ya
}
set common_x [expr {$trunk_x - 3.5}]
set common_y [expr {([lindex $ends 1] + [lindex $ends 2]) / 2.0}]
lassign [resistor RGCS $common_x [expr {$common_y + 159.6 / 10.0 + 1.0}] 0.35 159.6 5] xa ya xb yb
stack $xa $ya m1 m4
hwire m4 $xa $trunk_x $ya 0.3
vwire m4 $trunk_x [expr {[lindex $ends end] - 0.15}] [expr {[lindex $ends 0] + 0.15}] 0.3
port GSC m4 $trunk_x $common_y
stack $xb $yb m1 m4
drop GS $xb $yb m4

# resistors above the tracks, each terminal dropped to its net on metal 2
set bank_y [expr {$track_y0 + [llength $tracks] + 3.0}]
set x -78.0
foreach {name w length segments from to} {
    RGCH 0.35 561.02 12 GH GHC
    RGH1 0.69 41.29 1 GHC GH1
    RGH2 0.69 41.29 1 GHC GH2
    RGH3 0.69 41.29 1 GHC GH3
    RGH4 0.69 41.29 1 GHC GH4
    RBH1 0.35 99.39 2 BH1 VSS
    RBH2 0.35 99.39 2 BH2 VSS
    RBH3 0.35 99.39 2 BH3 VSS
    RBH4 0.35 99.39 2 BH4 VSS
    RDNWH 0.35 99.39 2 VDDH DNWH
} {
    set pitch [expr {$w + 0.48}]
    set span [expr {($segments - 1) * $pitch}]
    set each [expr {$length / $segments}]
    set xc [expr {$x + $span / 2.0}]
    set yc [expr {$bank_y + $each / 2.0 + 1.0}]
    lassign [resistor $name $xc $yc $w $length $segments] xa ya xb yb
    stack $xa $ya m1 m2
    drop $from $xa $ya m2
    stack $xb $yb m1 m2
    hwire m2 $xb [expr {$xb + 0.8}] $yb 0.5
    drop $to [expr {$xb + 0.8}] $yb m2
    set x [expr {$x + $span + $w + 2.6}]
}

# drain-source resistors and swing-sharing capacitors right of each stack, tied to the plates
# of their two nets on metal 4. resistors alternate between two columns, and a stub that has to
# leave its plate's span climbs to the terminal on metal 4 in the terminal's own column
proc tie {box x y ys} {
    lassign $box x1 y1 x2 y2
    set ys [expr {min(max($ys, $y1 + 0.5), $y2 - 0.5)}]
    hwire m4 [expr {$x2 - 0.5}] [expr {$x + 0.25}] $ys 0.5
    if {$ys != $y} {vwire m4 $x [expr {min($ys, $y) - 0.25}] [expr {max($ys, $y) + 0.25}] 0.5}
}

proc bridge {plates nodes rows names columns caps} {
    upvar $plates box
    set n 0
    foreach yc $rows name $names {
        set upper [lindex $nodes $n]
        set lower [lindex $nodes [expr {$n + 1}]]
        set x [lindex $columns [expr {$n % 2}]]
        lassign [resistor $name $x $yc 0.35 49.21 3] xa ya xb yb
        stack $xa $ya m1 m4
        stack $xb $yb m1 m4
        # on the series pitch this terminal lies 0.6 um below the one of the row above, so it
        # shares that terminal's stub
        set ys $yb
        if {$n > 0} {set ys [expr {max($yb, [lindex $rows [expr {$n - 1}]] - 9.2)}]}
        tie $box($upper) $xb $yb $ys
        tie $box($lower) $xa $ya $ya
        incr n
    }
    set n 0
    foreach {name side} $caps {
        set yc [lindex $rows $n]
        set upper [lindex $nodes $n]
        set lower [lindex $nodes [expr {$n + 1}]]
        set x1 [lindex $columns 2]
        set xc [expr {$x1 + $side / 2.0}]
        set yb [expr {$yc + 1.3}]
        place X$name sky130_fd_pr__cap_mim_m3_1 $xc [expr {$yb + $side / 2.0}] w $side l $side
        # the kit's cell brings the top plate out on metal 4 over the cap and the bottom plate on
        # a metal 4 strip along its right side
        set low [expr {$yb + 0.2}]
        tie $box($upper) [expr {$x1 + 0.6}] $low $low
        set xs [expr {$xc + $side / 2.0 + 0.67}]
        tie $box($lower) $xs $low [expr {$yc - 3.0}]
        incr n
    }
}

bridge series_plate {ANT NS1 NS2 NS3 RF} $series_rows {RDSS1 RDSS2 RDSS3 RDSS4} [list [expr {$series_edge + 3.88}] [expr {$series_edge + 8.88}] [expr {$series_edge + 12.88}]] {CCS1 16.58 CCS2 8.51}
bridge shunt_plate {RF NH1 NH2 NH3 VSS} $shunt_rows {RDSH1 RDSH2 RDSH3 RDSH4} [list [expr {$shunt_edge + 3.41}] [expr {$shunt_edge + 8.41}] [expr {$shunt_edge + 12.41}]] {CCH1 12.5 CCH2 7.76 CCH3 2.85}

# tracks, labelled where a net is a port
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    hwire m3 [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 0.25}] [track_y $net] 0.5
    if {$net in {GS GH GHC VDDH DNWH BH1 BH2 BH3 BH4}} {
        port $net m3 [expr {[lindex $xs 0] - 0.7}] [track_y $net]
    }
}

gds write $output/trsw_throw.gds
puts "wrote $output/trsw_throw.gds"
quit -noprompt
