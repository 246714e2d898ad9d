# Switched-capacitor CMFB: one cluster per output, the outp side above the outn side

source [file join [file dirname [file normalize [info script]]] common.tcl]
start_cell cmfb

# Each cluster, from west to east: sense capacitor (bottom plate on the output, top plate on
# cmfb), clock risers, four NMOS and two PMOS switches, refresh capacitor. The switches' strips
# run down (NMOS) or up (PMOS) to horizontal metal2 tracks; metal3 joins the tracks of one net,
# and metal4 reaches the capacitor top plates. The references are joined east of the refresh
# capacitors.
#
# Every clock edge couples charge onto the refresh capacitor's plates (share_out, share_gate),
# and what the complementary edges do not cancel becomes an output common-mode offset. So the
# clock lines come in from the west and end at their last gate, never pass under a refresh
# capacitor, and no share node crosses them: share_out reaches its capacitor in two halves,
# the NMOS strips below the clock tracks and the PMOS strips above them.
set width 33.0
set height 28.5
set cluster_height 14.5
set switch_x {15.6 17.4 19.2 21.0}

proc via123 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# Strip of a switch run to a metal2 track
proc strip_to {x from y} {
    vbar metal1 $x [tcl::mathfunc::min $from $y] [tcl::mathfunc::max $from $y] 0.23
    via1 $x $y
}

# Track heights above each cluster. The references leave eastward to their risers; the clock
# lines run from their risers west of the switches to their last gate, and leave the cell
# between the clusters at their exit heights.
set line_y {vbcm 3.2 vcm 3.9 p1 6.9 p2 7.5 p2b 8.1 p1b 8.7 vcm_top 11.7}
set line_x {p2b 11.9 p1b 12.7 p2 13.5 p1 14.3 vbcm 30.7 vcm 31.5 vcm_top 31.5}
set exit_y {p1 13.8 p1b 14.3 p2 14.8 p2b 15.3}
set refresh_x 26.4

proc cluster {c} {
    global switch_x line_y line_x width refresh_x
    lassign $switch_x x0 x1 x2 x3
    set t1 [expr {$c + 4.6}]
    set t4 [expr {$c + 2.5}]
    set t5 [expr {$c + 1.8}]
    set u1 [expr {$c + 12.6}]
    set u3 [expr {$c + 12.4}]
    foreach name [dict keys $line_y] {
        set y($name) [expr {$c + [dict get $line_y $name]}]
    }

    # NMOS switches: out, share_out to vcm, share_gate to vbcm, share_gate to cmfb
    set yn [expr {$c + 5.9}]
    set nstrip_top [expr {$yn - 0.365}]
    set npad [expr {$yn + 0.33}]
    foreach x [list $x0 $x1 $x2 $x3] {
        device sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 guard 0 botc 0} $x $yn
    }
    strip_to [expr {$x0 - 0.22}] $nstrip_top $t4
    strip_to [expr {$x0 + 0.22}] $nstrip_top $t1
    strip_to [expr {$x1 - 0.22}] $nstrip_top $t1
    strip_to [expr {$x1 + 0.22}] $nstrip_top $y(vcm)
    strip_to [expr {$x2 - 0.22}] $nstrip_top $y(vbcm)
    strip_to [expr {$x2 + 0.22}] $nstrip_top $t1
    strip_to [expr {$x3 - 0.22}] $nstrip_top $t1
    strip_to [expr {$x3 + 0.22}] $nstrip_top $t5

    # gates up to their tracks, p1 to the lower one
    foreach x [list $x0 $x1 $x2 $x3] clock {p2 p1 p1 p2} {
        vbar metal1 $x $npad [expr {$y($clock) + 0.16}]
        via1 $x $y($clock)
    }

    # PMOS halves of the output-side switches
    set yp [expr {$c + 9.6}]
    set pstrip_bottom [expr {$yp + 0.39}]
    set ppad [expr {$yp - 0.35}]
    foreach x [list $x0 $x1] {
        device sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1 guard 0 topc 0} $x $yp
    }
    strip_to [expr {$x0 - 0.32}] $pstrip_bottom $u3
    strip_to [expr {$x0 + 0.32}] $pstrip_bottom $u1
    strip_to [expr {$x1 - 0.32}] $pstrip_bottom $u1
    strip_to [expr {$x1 + 0.32}] $pstrip_bottom $y(vcm_top)
    foreach x [list $x0 $x1] clock {p2b p1b} {
        vbar metal1 $x [expr {$y($clock) - 0.16}] $ppad
        via1 $x $y($clock)
    }

    # tracks
    hbar metal2 $t1 [expr {$x0 + 0.22}] [expr {$x1 - 0.22}]
    hbar metal2 $t1 [expr {$x2 + 0.22}] [expr {$x3 - 0.22}]
    hbar metal2 $u1 [expr {$x0 + 0.32}] [expr {$refresh_x + 3.1}]
    hbar metal2 $t4 8.1 [expr {$x0 - 0.22}]
    hbar metal2 $u3 8.1 [expr {$x0 - 0.32}]
    foreach {name from} [list vbcm [expr {$x2 - 0.22}] vcm [expr {$x1 + 0.22}] vcm_top [expr {$x1 + 0.32}]] {
        hbar metal2 $y($name) $from [expr {[dict get $line_x $name] + 0.2}]
    }
    foreach {name to} [list p1 $x2 p2 $x3 p2b $x0 p1b $x1] {
        hbar metal2 $y($name) [expr {[dict get $line_x $name] - 0.2}] [expr {$to + 0.16}]
    }

    # share_out: the PMOS track into the refresh capacitor's bottom plate east of its cap, where
    # a via2 may stand, and the NMOS track on metal4 under the clock tracks to the plate's
    # contact strip
    via2 [expr {$refresh_x + 2.9}] $u1
    rect metal3 [expr {$refresh_x + 2.65}] [expr {$c + 11.3}] [expr {$refresh_x + 3.15}] $u1
    set x_share [expr {($x0 + $x1) / 2}]
    set low [expr {$c + 2.7}]
    set strip_x [expr {$refresh_x + 3.47}]
    via2 $x_share $t1
    vbar metal3 $x_share $low $t1
    via3 $x_share $low
    hbar metal4 $low $x_share [expr {$strip_x + 0.15}] 0.3
    vbar metal4 $strip_x $low [expr {$c + 5.8}] 0.3

    # share_gate up to the refresh capacitor's top plate on metal4
    set x_gate [expr {($x2 + $x3) / 2}]
    via2 $x_gate $t1
    via3 $x_gate $t1
    hbar metal4 $t1 $x_gate [expr {$refresh_x - 1.25}] 0.5
    vbar metal4 [expr {$refresh_x - 1.5}] $t1 [expr {$c + 6.3}] 0.5

    # cmfb to the sense capacitor's top plate on metal4
    via2 [expr {$x3 + 0.22}] $t5
    via3 [expr {$x3 + 0.22}] $t5
    hbar metal4 $t5 5.75 [expr {$x3 + 0.47}] 0.5

    # output tracks into the sense capacitor's bottom plate, through stubs that start inside
    # the plate: metal3 beside a MiM cap must be part of its plate or 1.34 um away
    via2 8.3 $t4
    via2 8.3 $u3
    rect metal3 8.0 [expr {$c + 2.25}] 8.6 [expr {$c + 3.6}]
    rect metal3 8.0 [expr {$c + 10.4}] 8.6 [expr {$c + 12.65}]

    # sense capacitor turned so that its bottom-plate strip faces the west edge, refresh capacitor
    device sky130_fd_pr__cap_mim_m3_1 {w 7 l 7} 5.2 [expr {$c + 7.0}] 180
    device sky130_fd_pr__cap_mim_m3_1 {w 5.6 l 5.6} $refresh_x [expr {$c + 8.5}]

    # well and taps
    rect nwell 10.3 [expr {$c + 8.0}] $width [expr {$c + 14.0}]
}

cluster 0
cluster $cluster_height

# Shared nets and clock lines joined between the clusters, the clock lines out at their exits
foreach name {vbcm vcm p1 p2 p1b p2b} {
    set x [dict get $line_x $name]
    set y0 [expr {[dict get $line_y $name]}]
    set y1 [expr {$y0 + $cluster_height}]
    via2 $x $y0
    via2 $x $y1
    vbar metal3 $x $y0 $y1
    if {[dict exists $exit_y $name]} {
        set y [dict get $exit_y $name]
        via2 $x $y
        hbar metal2 $y $x $width
    }
}
set x [dict get $line_x vcm]
foreach y [list 11.7 [expr {11.7 + $cluster_height}]] {
    via2 $x $y
}
vbar metal3 $x 3.9 [expr {11.7 + $cluster_height}]

# cmfb: both sense capacitors' top plates, and the pin on the south edge
vbar metal4 6.0 1.8 [expr {$cluster_height + 7.0}] 0.5
vbar metal3 [expr {[lindex $switch_x 3] + 0.22}] 0 1.8

# Rails and taps, drawn after the devices (Magic refines its grid when the first device arrives)
rect metal1 0 0 $width 1.0
tap_strip ptap 0.3 [expr {$width - 0.3}] 0.6 1
tap_strip ntap 10.8 [expr {$width - 0.4}] 13.3 1
tap_strip ptap 10.4 [expr {$width - 0.3}] [expr {$cluster_height + 0.6}] 1
rect metal1 0 [expr {$height - 0.9}] $width $height
tap_strip ntap 10.8 [expr {$width - 0.4}] [expr {$height - 0.7}] 1

# the lower n-well and the upper substrate strip reach their rails on metal3, the latter
# 1.34 um clear of the sense capacitors
set vdd_riser 32.4
via12 $vdd_riser 13.3
via12 $vdd_riser [expr {$height - 0.45}]
vbar metal3 $vdd_riser 13.3 [expr {$height - 0.45}]
via12 11.0 [expr {$cluster_height + 0.6}]
via12 11.0 0.5
vbar metal3 11.0 0.5 [expr {$cluster_height + 0.6}]

# Shields: a vss riser between the clock risers and the switches, vdd lines on metal2 either
# side of the clock exits, and on metal4 east of the upper cmfb track, between the exits and
# the upper share_out track
via12 15.05 0.5
vbar metal3 15.05 0.5 23.5
hbar metal2 13.3 11.7 $vdd_riser
hbar metal2 15.8 11.7 $vdd_riser
via2 $vdd_riser 15.8
hbar metal4 [expr {$cluster_height + 1.8}] 21.8 [expr {$vdd_riser + 0.25}] 0.3
via3 $vdd_riser [expr {$cluster_height + 1.8}]

# Ports
pin vss metal1 0 0 $width 1.0
pin vdd metal1 0 [expr {$height - 0.9}] $width $height
pin outp metal3 0 [expr {$cluster_height + 6.5}] 0.9 [expr {$cluster_height + 7.5}]
pin outn metal3 0 6.5 0.9 7.5
pin cmfb metal3 [expr {[lindex $switch_x 3] + 0.07}] 0 [expr {[lindex $switch_x 3] + 0.37}] 0.6
foreach name {vbcm vcm p1 p2 p1b p2b} {
    if {[dict exists $exit_y $name]} {
        set y [dict get $exit_y $name]
    } else {
        set y [expr {[dict get $line_y $name] + $cluster_height}]
        hbar metal2 $y [dict get $line_x $name] $width
    }
    pin $name metal2 [expr {$width - 0.6}] [expr {$y - 0.16}] $width [expr {$y + 0.16}]
}

save cmfb
writeall force {*}[cellname list children cmfb]
