# OTA: input pair and PMOS mirrors in common centroid, output branches to the east, load capacitors to the west

source [file join [file dirname [file normalize [info script]]] common.tcl]
start_cell ota

# Floorplan (um). Rows from the vss rail up: tail and sinks, NMOS cascodes, input pair,
# PMOS cascodes, two mirror rows. The pair and the mirrors sit on the axis x = 35; the
# output branches take the east column, so that the outputs stay away from the inputs,
# which enter from the west between the two load capacitors.
set width 94.0
set height 73.0
set axis 35.0
set rail 0.75
set ptap_y 24.0
set ntap_y 50.75

# Source and drain strip positions of a multi-finger device centred on x
proc strips {x nf l} {
    set pitch [expr {$l + 0.29}]
    set list {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend list [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $list
}

# Via from metal1 strips to a metal2 bus at every other strip, starting at strip first
proc strip_vias {xs first y} {
    foreach x [lrange $xs $first end] {
        if {([lsearch -exact $xs $x] - $first) % 2 == 0} {
            via1 $x $y
        }
    }
}

# Metal1 strip over the gate contacts of all fingers
proc gate_strip {x nf l y} {
    set half [expr {$nf * ($l + 0.29) / 2.0 - 0.145 - 0.02}]
    hbar metal1 $y [expr {$x - $half}] [expr {$x + $half}] 0.23
}

# Multi-finger device whose alternate strips are joined on metal2 at y low and y high, its gates
# strapped at pad and taken up to the bias line at bias_y; returns the strips' x
proc cascode {model w l nf x y low high pad bias_y} {
    device $model [list w $w l $l nf $nf guard 0] $x $y
    set xs [strips $x $nf $l]
    strip_vias $xs 0 $low
    strip_vias $xs 1 $high
    hbar metal2 $low [lindex $xs 0] [lindex $xs end]
    hbar metal2 $high [lindex $xs 1] [lindex $xs end-1]
    gate_strip $x $nf $l $pad
    via1 $x $bias_y
    return $xs
}

# Row 1: tail and sinks, L = 2 um, gates on top, sources down to vss
set y1 6.005
set bus1 6.0
set pad1 10.375
set tail_x $axis
foreach {name nf x} [list tail 12 $tail_x sink9a 3 55.0 sink8a 5 65.0 sink8b 5 79.5 sink9b 3 89.5] {
    device sky130_fd_pr__nfet_01v8 [list w 8.5 l 2 nf $nf guard 0 botc 0] $x $y1
    set xs [strips $x $nf 2]
    set row1($name) $xs
    foreach {source drain} $xs {
        vbar metal1 $source 0.2 1.7 0.23
    }
    strip_vias $xs 1 $bus1
    gate_strip $x $nf 2 $pad1
}
hbar metal2 $bus1 [lindex $row1(tail) 1] [lindex $row1(tail) end-1]
hbar metal2 $bus1 [lindex $row1(sink9a) 1] [lindex $row1(sink8a) end]
hbar metal2 $bus1 [lindex $row1(sink8b) 1] [lindex $row1(sink9b) end]

# vbn on the tail and fixed sinks, cmfb on the steered sinks
set vbn_y [expr {$pad1 + 0.075}]
set cmfb_y 11.45
hbar metal2 $vbn_y 21.4 $width
hbar metal2 $cmfb_y 51.6 $width
foreach x [list $tail_x 65.0 79.5] {
    via1 $x $vbn_y
}
foreach x {55.0 89.5} {
    vbar metal1 $x $pad1 [expr {$cmfb_y + 0.16}]
    via1 $x $cmfb_y
}

# Row 2: NMOS cascodes, sources on sink_n and sink_p, drains on the outputs
set y2 18.0
set pad2 22.275
set vbcn_y [expr {$pad2 + 0.075}]
foreach {name x} {m7a 62.0 m7b 82.5} {
    set row2($name) [cascode sky130_fd_pr__nfet_01v8 8 1 10 $x $y2 16.0 20.0 $pad2 $vbcn_y]
}
hbar metal2 $vbcn_y 55.6 $width

# sinks to the cascode sources
foreach {x} {57.0 77.5} {
    via2 $x $bus1
    via2 $x 16.0
    vbar metal3 $x $bus1 16.0
}

# Row 3: input pair, 16 units of 9/0.5 in ABBA order along the axis
set y3 30.5
set inp_y 35.35
set inn_y 25.65
for {set i 0} {$i < 16} {incr i} {
    set x [expr {$axis + ($i - 7.5) * 1.6}]
    device sky130_fd_pr__nfet_01v8 {w 9 l 0.5 nf 1 guard 0} $x $y3
    via1 [expr {$x - 0.395}] 28.0
    if {$i % 4 == 0 || $i % 4 == 3} {
        via1 [expr {$x + 0.395}] 31.0
        via1 $x $inp_y
    } else {
        via1 [expr {$x + 0.395}] 33.0
        via1 $x $inn_y
    }
}
set pair_west [expr {$axis - 7.5 * 1.6 - 0.395}]
set pair_east [expr {$axis + 7.5 * 1.6 + 0.395}]
hbar metal2 28.0 $pair_west $pair_east
hbar metal2 31.0 $pair_west $pair_east
hbar metal2 33.0 $pair_west $pair_east
hbar metal2 $inp_y 0 [expr {$pair_east - 0.4}]
hbar metal2 $inn_y 0 [expr {$pair_east - 0.4}]

# tail to the pair sources, one drop on each side of the axis
foreach x {29.0 41.0} {
    via2 $x $bus1
    via2 $x 28.0
    vbar metal3 $x $bus1 28.0
}

# Row 4: diode cascodes on the axis, output cascodes to the east, gates on vbcp below
set pad4 39.18
set vbcp_y [expr {$pad4 - 0.075}]
foreach x {29.0 41.0} {
    cascode sky130_fd_pr__pfet_01v8 7.5 0.5 12 $x 43.25 41.0 44.5 $pad4 $vbcp_y
}
foreach x {62.0 82.5} {
    cascode sky130_fd_pr__pfet_01v8 10 0.5 16 $x 44.5 41.5 46.0 $pad4 $vbcp_y
}
hbar metal2 $vbcp_y 24.4 $width

# Rows 5a and 5b: mirror diodes M3 and outputs M5, 28 units of 7.5/1, cross-coupled.
# Sources on the left strip of each unit, drains on the right, gates at the bottom.
set pattern {5a 3b 5b 3a 5a 3b 5b 5a 3a 5b 3b 5a 3a 5b}
set swap {5a 5b 5b 5a 3a 3b 3b 3a}
set drain_net {3a diode_a 3b diode_b 5a source_n 5b source_p}
foreach {row y diff_bottom} {a 56.57 53.0 b 67.57 64.0} {
    set bus($row,diode_a) [expr {$diff_bottom + 1.5}]
    set bus($row,diode_b) [expr {$diff_bottom + 2.5}]
    set bus($row,source_n) [expr {$diff_bottom + 3.5}]
    set bus($row,source_p) [expr {$diff_bottom + 4.5}]
    set pad [expr {$diff_bottom - 0.32}]
    set gate($row,a) [expr {$pad - 0.075}]
    set gate($row,b) [expr {$pad - 0.88}]
    for {set j 0} {$j < 14} {incr j} {
        set unit [lindex $pattern $j]
        if {$row eq "b"} {
            set unit [string map $swap $unit]
        }
        set x [expr {$axis + ($j - 6.5) * 1.94}]
        device sky130_fd_pr__pfet_01v8 {w 7.5 l 1 nf 1 guard 0 topc 0} $x $y
        via1 [expr {$x + 0.645}] $bus($row,[dict get $drain_net $unit])
        if {$row eq "a"} {
            via1 [expr {$x - 0.645}] [expr {$diff_bottom + 0.5}]
        } else {
            vbar metal1 [expr {$x - 0.645}] [expr {$diff_bottom + 7.4}] [expr {$height - 0.2}] 0.23
        }
        if {[string index $unit 1] eq "a"} {
            via1 $x $gate($row,a)
        } else {
            vbar metal1 $x [expr {$gate($row,b) - 0.16}] $pad
            via1 $x $gate($row,b)
        }
    }
    set west [expr {$axis - 6.5 * 1.94 - 0.8}]
    set east [expr {$axis + 6.5 * 1.94 + 0.8}]
    foreach net {diode_a diode_b source_n source_p} {
        hbar metal2 $bus($row,$net) $west $east
    }
    hbar metal2 $gate($row,a) $west $east
    hbar metal2 $gate($row,b) $west $east
}

# row 5a sources to vdd through the bus below its drains and a drop at each end
set vdd_bus 53.5
hbar metal2 $vdd_bus 21.3 49.2
foreach x {21.5 49.0} {
    via2 $x $vdd_bus
    via12 $x $ntap_y
    vbar metal3 $x $ntap_y [expr {$height - 0.3}]
    via12 $x [expr {$height - 0.3}]
}

# the substrate strip between the rows reaches vss through a drop between the columns
via12 50.2 $ptap_y
vbar metal3 50.2 0.3 $ptap_y
via12 50.2 0.3

# the mirror output buses of row 5a reach east to the output cascodes
hbar metal2 $bus(a,source_n) $axis 57.3
hbar metal2 $bus(a,source_p) $axis 78.3

# Vertical nets on metal3
proc drop {x ys} {
    foreach y $ys {
        via2 $x $y
    }
    vbar metal3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
drop 32.0 [list 31.0 44.5 $gate(a,a) $gate(b,a)]
drop 38.0 [list 33.0 44.5 $gate(a,b) $gate(b,b)]
drop 26.0 [list 41.0 $bus(a,diode_a) $bus(b,diode_a)]
drop 44.0 [list 41.0 $bus(a,diode_b) $bus(b,diode_b)]
drop 30.0 [list $bus(a,source_n) $bus(b,source_n)]
drop 40.0 [list $bus(a,source_p) $bus(b,source_p)]
drop 57.0 [list 41.5 $bus(a,source_n)]
drop 78.0 [list 41.5 $bus(a,source_p)]

# Outputs: cascode drains joined on metal3, then to the load capacitors on metal4
set outn_route 1.75
set outp_route 70.05
drop 64.0 [list $outn_route 20.0 46.0]
drop 84.5 [list 20.0 46.0 $outp_route]
via3 64.0 $outn_route
via3 84.5 $outp_route
hbar metal4 $outn_route 8.5 64.25 0.5
hbar metal4 $outp_route 8.5 84.75 0.5

# Load capacitors, top plate on the output, bottom plate on vss
set cap_x 9.2
foreach {name y route} [list outn 11.0 $outn_route outp 60.8 $outp_route] {
    device sky130_fd_pr__cap_mim_m3_1 {w 16 l 16} $cap_x $y
    vbar metal4 9.0 [tcl::mathfunc::min $route $y] [tcl::mathfunc::max $route $y] 0.5
    rect metal4 0 [expr {$y - 1.0}] 1.6 [expr {$y + 1.0}]
}
rect metal3 2.0 0 16.0 3.6
foreach x {3.0 5.0 7.0 9.0 11.0 13.0 15.0} {
    via12 $x 0.3
}

# the upper capacitor's bottom plate reaches vss down the west edge
rect metal3 0.2 18.0 1.0 54.5

# Rails and taps. They are drawn after the devices because Magic refines its internal grid
# when the first generated device arrives, which would double anything painted before it.
rect metal1 0 0 $width $rail
tap_strip ptap 0.3 [expr {$width - 0.3}] 0.45
rect metal1 0 [expr {$height - 0.9}] $width $height
tap_strip ntap 20.8 [expr {$width - 0.4}] [expr {$height - 0.65}]
rect nwell 20.4 37.8 $width $height

# Extra tap strips keep every diffusion within 15 um of a tap: substrate between the NMOS
# cascodes and the pair, n-well between the PMOS cascodes and the mirror rows
tap_strip ptap 21.0 93.5 $ptap_y
rect metal1 21.0 [expr {$ptap_y - 0.17}] 93.5 [expr {$ptap_y + 0.17}]
tap_strip ntap 21.0 93.5 $ntap_y
rect metal1 21.0 [expr {$ntap_y - 0.17}] 93.5 [expr {$ntap_y + 0.17}]

# Ports
pin vss metal1 0 0 $width $rail
pin vdd metal1 0 [expr {$height - $rail}] $width $height
pin inp metal2 0 [expr {$inp_y - 0.16}] 0.6 [expr {$inp_y + 0.16}]
pin inn metal2 0 [expr {$inn_y - 0.16}] 0.6 [expr {$inn_y + 0.16}]
pin outp metal4 0 59.8 0.6 61.8
pin outn metal4 0 10.0 0.6 12.0
pin vbn metal2 [expr {$width - 0.6}] [expr {$vbn_y - 0.16}] $width [expr {$vbn_y + 0.16}]
pin cmfb metal2 [expr {$width - 0.6}] [expr {$cmfb_y - 0.16}] $width [expr {$cmfb_y + 0.16}]
pin vbcn metal2 [expr {$width - 0.6}] [expr {$vbcn_y - 0.16}] $width [expr {$vbcn_y + 0.16}]
pin vbcp metal2 [expr {$width - 0.6}] [expr {$vbcp_y - 0.16}] $width [expr {$vbcp_y + 0.16}]

save ota
writeall force {*}[cellname list children ota]
