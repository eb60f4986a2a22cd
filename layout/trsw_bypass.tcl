source [file join [file dirname [info script]] shapes.tcl]

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output
snap internal
cellname create trsw_bypass
load trsw_bypass

# routing: each net has a metal 3 track between the wells and the resistors, reached by metal 4
# drops from the devices and metal 2 drops from the resistors
set tracks {A X0 X1 X2 B EN GB1 GB2 GB3 BB1 BB2 BB3 BBV DNWB VDDH}
set track_y0 18.0
array set reach {}
proc track_y {net} {
    global tracks track_y0
    return [expr {$track_y0 + [lsearch $tracks $net]}]
}
proc drop {net x y {layer m4}} {
    global reach
    set ty [track_y $net]
    vwire $layer $x $y $ty 0.5
    if {$layer eq "m4"} {stack $x $ty m3 m4} else {stack $x $ty m2 m3}
    lappend reach($net) $x
}

# stack devices, drive side first, and the well follower
set stack_x {0.0 9.0 18.0}
set follower_x 30.5
foreach n {1 2 3} x $stack_x {
    fet MB$n $x 0 17.5 0.5 4
    fet_ring_metal $x 0 17.5 0.5 4
}
fet MVB $follower_x 0 6 5 2
fet_ring_metal $follower_x 0 6 5 2

# drains on the inner stripes, sources on the outer ones
foreach x $stack_x {
    set x1 [expr {[fet_stripe $x 4 0.5 0] - 0.2}]
    set x2 [expr {[fet_stripe $x 4 0.5 4] + 0.2}]
    rect m2 $x1 2 $x2 6
    fet_straps $x 4 0.5 1 2 6
    rect m2 $x1 -6 $x2 -2
    fet_straps $x 4 0.5 0 -6 -2
}
set x1 [expr {[fet_stripe $follower_x 2 5 0] - 0.2}]
set x2 [expr {[fet_stripe $follower_x 2 5 2] + 0.2}]
rect m2 $x1 -2 $x2 2
fet_straps $follower_x 2 5 0 -2 2
fet_straps $follower_x 2 5 1 -2 2

# device pins
set gate_y [expr {17.5 / 2 + 0.16}]
set ring_y [fet_ring_y 17.5]
foreach n {1 2 3} x $stack_x drain {X0 X1 X2} source {X1 X2 B} {
    stack [expr {$x - 1.6}] $ring_y m1 m4
    drop BB$n [expr {$x - 1.6}] $ring_y
    stack [expr {$x - 0.6}] -4 m2 m4
    drop $source [expr {$x - 0.6}] -4
    stack [expr {$x + 0.3}] 4 m2 m4
    drop $drain [expr {$x + 0.3}] 4
    rect via1 [expr {$x + 1.0}] $gate_y [expr {$x + 1.4}] [expr {$gate_y + 0.3}]
    stack [expr {$x + 1.2}] [expr {$gate_y + 0.15}] m2 m4
    drop GB$n [expr {$x + 1.2}] [expr {$gate_y + 0.15}]
}
stack [expr {$follower_x - 2.5}] 0 m2 m4
drop B [expr {$follower_x - 2.5}] 0
set fgate_y [expr {6 / 2.0 + 0.16}]
rect via1 [expr {$follower_x + 2.3}] $fgate_y [expr {$follower_x + 2.7}] [expr {$fgate_y + 0.3}]
stack [expr {$follower_x + 2.5}] [expr {$fgate_y + 0.15}] m2 m4
drop DNWB [expr {$follower_x + 2.5}] [expr {$fgate_y + 0.15}]
stack [expr {$follower_x - 4.5}] [fet_ring_y 6] m1 m4
drop BBV [expr {$follower_x - 4.5}] [fet_ring_y 6]

# one p-well for each device in a shared deep n-well
set openings [list]
foreach x $stack_x {
    lappend openings [list [expr {$x - 3.45}] -10.915 [expr {$x + 3.45}] 10.915]
}
lappend openings [list [expr {$follower_x - 7.16}] -5.165 [expr {$follower_x + 7.16}] 5.165]
set dnw {-5.45 -12.915 39.66 12.915}
set well_list [open $output/trsw_bypass.wells w]
foreach net {BB1 BB2 BB3 BBV} opening $openings {
    puts $well_list "DNWB $net $opening"
}
close $well_list
rect nwell {*}$dnw
foreach opening $openings {
    unpaint nwell {*}$opening
}
box values [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
sky130::mvdeep_nwell_draw
set dnw_ring_y [expr {[lindex $dnw 3] + 0.03}]
rect m1 [expr {[lindex $dnw 0] + 0.5}] [expr {$dnw_ring_y - 0.15}] [expr {[lindex $dnw 2] - 0.5}] [expr {$dnw_ring_y + 0.15}]
rect mcon [expr {[lindex $dnw 0] + 0.6}] [expr {$dnw_ring_y - 0.085}] [expr {[lindex $dnw 2] - 0.6}] [expr {$dnw_ring_y + 0.085}]
stack 38.0 $dnw_ring_y m1 m4
drop DNWB 38.0 $dnw_ring_y

# substrate guard ring
set guard {-7.95 -15.415 42.16 15.415}
tap_ring {*}$guard
set guard_y [lindex $guard 3]
rect m1 [expr {[lindex $guard 0] + 0.5}] [expr {$guard_y - 0.15}] [expr {[lindex $guard 2] - 0.5}] [expr {$guard_y + 0.15}]
rect mcon [expr {[lindex $guard 0] + 0.6}] [expr {$guard_y - 0.085}] [expr {[lindex $guard 2] - 0.6}] [expr {$guard_y + 0.085}]
port VSS m1 [expr {[lindex $guard 0] + 0.55}] $guard_y

# resistors above the tracks, each terminal dropped to its net
set bank_y 36.0
set x -6.0
foreach {name w length segments from to} {
    RSE 1.41 1.6 1 A X0
    RGB1 0.69 41.29 1 EN GB1
    RGB2 0.69 41.29 1 EN GB2
    RGB3 0.69 41.29 1 EN GB3
    RBB1 0.35 199.74 4 BB1 EN
    RBB2 0.35 199.74 4 BB2 EN
    RBB3 0.35 199.74 4 BB3 EN
    RBBV 0.35 199.74 4 BBV EN
    RDB1 0.35 199.74 4 X0 X1
    RDB2 0.35 199.74 4 X1 X2
    RDNWB 0.35 500.81 10 VDDH DNWB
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

# tracks, labelled where a net is a port
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    hwire m3 [expr {[lindex $xs 0] - 1.0}] [expr {[lindex $xs end] + 0.25}] [track_y $net] 0.5
    if {$net ni {X0 X1 X2 GB1 GB2 GB3}} {
        port $net m3 [expr {[lindex $xs 0] - 0.7}] [track_y $net]
    }
}

gds write $output/trsw_bypass.gds
puts "wrote $output/trsw_bypass.gds"
quit -noprompt
