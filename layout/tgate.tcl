# Transmission gate: nfet_01v8_lvt 4/0.35 below, pfet_01v8_lvt 8/0.35 above

source [file join [file dirname [file normalize [info script]]] common.tcl]

start_cell tgate

# The cell spans x -2.0 to 0.6 and y 0 to 15.6, so that cells placed 2.6 um apart
# share rails and n-well. The device centreline is x = 0. The tap ring stays 0.18 um
# above y = 0, so that a copy mirrored about the vss rail keeps its tap spacing.
set tgate_width 2.6
set tgate_height 15.6
set left -2.0
set right [expr {$left + $tgate_width}]
set nfet_y 2.895
set pfet_y 10.795

device sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.35 nf 1 topc 1 botc 0 viagb 100} 0 $nfet_y
device sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.35 nf 1 topc 0 botc 1 viagt 100} 0 $pfet_y

# rails and well
rect metal1 $left 0 $right 0.48
rect metal1 $left [expr {$tgate_height - 0.48}] $right $tgate_height
rect nwell $left [expr {$pfet_y - 4.92}] $right [expr {$pfet_y + 4.92}]

# a on the left source/drain strips, b on the right. The metal2 joins are kept short
# because long parallel a and b wires couple the switch across itself; the level above
# lands its vias on the metal1 strips (y 0.74 to 4.74 and 6.975 to 14.975).
set join_bottom [expr {$nfet_y + 1.5}]
set join_top [expr {$pfet_y - 3.5}]
foreach x {-0.32 0.32} {
    via1 $x $join_bottom
    via1 $x $join_top
    rect metal2 [expr {$x - 0.15}] $join_bottom [expr {$x + 0.15}] $join_top
}

# gates leave to the west, g at x -1.2 and gb at x -1.7
set g_y [expr {$nfet_y + 2.12}]
set gb_y [expr {$pfet_y - 4.14}]
rect metal1 -1.36 [expr {$g_y - 0.115}] 0.155 [expr {$g_y + 0.115}]
via1 -1.2 $g_y
rect metal1 -1.86 [expr {$gb_y - 0.115}] 0.155 [expr {$gb_y + 0.115}]
via1 -1.7 $gb_y

# ports
box_um -0.47 5.5 -0.17 6.0
label a c metal2
port make
box_um 0.17 5.5 0.47 6.0
label b c metal2
port make
box_um -1.36 [expr {$g_y - 0.16}] -1.04 [expr {$g_y + 0.16}]
label g c metal2
port make
box_um -1.86 [expr {$gb_y - 0.16}] -1.54 [expr {$gb_y + 0.16}]
label gb c metal2
port make
box_um $left [expr {$tgate_height - 0.48}] $right $tgate_height
label vdd c metal1
port make
box_um $left 0 $right 0.48
label vss c metal1
port make

save tgate
writeall force {*}[cellname list children tgate]
