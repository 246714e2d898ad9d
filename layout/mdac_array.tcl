# MDAC capacitor array (C1 to C4 of each side) with its 56 switches

set layout_dir [file dirname [file normalize [info script]]]
if {[lsearch [cellname list allcells] tgate] < 0} {
    source [file join $layout_dir tgate.tcl]
}
source [file join $layout_dir common.tcl]
start_cell mdac_array

# The p side is drawn above the centre line y = 0 and the n side is its mirror image.
# Every y below is written for the p side and passes through [y] or srect.
set side 1
proc y {value} {
    global side
    return [expr {$side * $value}]
}
proc srect {layer x1 y1 x2 y2} {
    rect $layer $x1 [y $y1] $x2 [y $y2]
}
proc svia1 {x y0} { via1 $x [y $y0] }
proc svia2 {x y0} { via2 $x [y $y0] }
proc svia3 {x y0} { via3 $x [y $y0] }

# stack from a tgate's metal1 strip up to metal3 or metal4
proc stack {x y0 top} {
    svia1 $x $y0
    svia2 $x $y0
    if {$top eq "metal4"} { svia3 $x $y0 }
}

proc net_label {name layer x1 y1 x2 y2} {
    box_um $x1 [y $y1] $x2 [y $y2]
    label $name c $layer
}

set pins {}

# Floorplan (um)
set top_edge 50.5
set west_bank 6.4
set column_x0 66.4
set column_pitch 10.85
set row_y {12.0 25.75 41.6}
set junction 126.25
set east_bank 135.6
set pitch($west_bank) 2.6
set pitch($east_bank) 3.6
set width [expr {$east_bank + 9 * $pitch($east_bank) + 1.6}]

# Columns 2, 4 and 5 are mirrored left to right, so that the bottom-contact strip on
# the side of each unit faces another strip or a dummy, never another capacitor's top plate.
set flipped {0 0 1 0 1 1}

proc column_x {column} {
    global column_x0 column_pitch
    return [expr {$column_x0 + $column * $column_pitch}]
}

proc flipped {column} {
    global flipped
    return [lindex $flipped $column]
}

# top-plate tap at the middle of the top plate
proc top_tap_x {column} {
    return [expr {[column_x $column] + ([flipped $column] ? 0.73 : -0.73)}]
}

# origin of the tgate in position i of a bank
proc tgate_x {bank i} {
    global pitch
    return [expr {$bank + 2.0 + $i * $pitch($bank)}]
}

# Track heights and junction offsets, capacitor 1 to 4. The top-plate tracks of a pair
# run close together, because the two top plates of a pair always share one node, and
# keep their distance from the other pair, the shields and the plates.
set centre_tracks {6.55 5.85 2.55 1.85}
set outer_tracks {35.85 35.15 31.85 31.15}
set bottom_tracks {20.0 19.2 18.4 17.6}
set east_buses {12.2 11.4 8.9 8.1}
set jog_offsets {0 0.7 3.0 3.7}
set drop_offsets {4.6 5.4 7.4 8.2}
set west_bot_buses {14.5 13.7 12.9 12.1}

# Bus heights in the west bank: input, high reference, vcm, low reference, output
set bus(vin) 1.0
set bus(hi) 1.8
set bus(vcm) 2.6
set bus(lo) 3.4
set bus(out) 10.5
set east_sum 1.1
set east_shield 2.5
set east_vcm 14.3
set plane_top 3.2
set outp_track 47.1
set vcm_track 48.3
set output_drop 60.2
set bottom_jog 57.0

# Common centroid on each side: outer row C1 C2 C3 C4, inner row C4 C3 C2 C1
set outer_row {1 2 3 4}
set inner_row {4 3 2 1}

# Unit geometry of the generated cap_mim_m3_1, 7.75 x 7.75 um, about its origin:
# metal3 +-4.805 x +-4.075, top plate metal4 -4.41 to 2.95 x +-3.68, bottom contact
# strip on metal4 at x 4.305 to 4.785.
set unit_parameters {w 7.75 l 7.75 nx 1 ny 1}

# Power rails across the block and the west straps
rect metal1 0.4 -0.48 $width 0.48
foreach s {1 -1} {
    rect metal1 0.4 [expr {$s * 15.12}] $width [expr {$s * 15.6}]
}
rect metal1 0 [expr {$top_edge - 1.0}] $width $top_edge
rect metal1 0 [expr {-$top_edge}] $width [expr {1.0 - $top_edge}]
rect metal2 0.4 -15.6 1.4 $top_edge
rect metal2 1.8 [expr {-$top_edge}] 2.8 0.48
foreach y0 [list 15.36 -15.36 [expr {$top_edge - 0.5}]] {
    foreach x {0.65 1.15} { via1 $x $y0 }
}
foreach y0 [list 0 [expr {0.5 - $top_edge}]] {
    foreach x {2.05 2.55} { via1 $x $y0 }
}
pin_later vdd metal1 0 [expr {$top_edge - 1.0}] $width $top_edge
pin_later vss metal1 0 [expr {-$top_edge}] $width [expr {1.0 - $top_edge}]

# Capacitor units and dummies
proc draw_side {} {
    global side unit_parameters outer_row inner_row row_y
    global centre_tracks outer_tracks bottom_tracks
    lassign $row_y inner_y outer_y dummy_y

    for {set column 0} {$column < 6} {incr column} {
        set x [column_x $column]
        if {[flipped $column]} {
            set orientation [expr {$side > 0 ? "h" : 180}]
        } else {
            set orientation [expr {$side > 0 ? 0 : "v"}]
        }
        device sky130_fd_pr__cap_mim_m3_1 $unit_parameters $x [y $dummy_y] $orientation
        device sky130_fd_pr__cap_mim_m3_1 $unit_parameters $x [y $inner_y] $orientation
        device sky130_fd_pr__cap_mim_m3_1 $unit_parameters $x [y $outer_y] $orientation
        if {$column == 0 || $column == 5} continue
        set outer_cap [lindex $outer_row [expr {$column - 1}]]
        set inner_cap [lindex $inner_row [expr {$column - 1}]]

        # inner row: top plate down to the centre channel, bottom plate up
        set track [lindex $centre_tracks [expr {$inner_cap - 1}]]
        set tap [top_tap_x $column]
        srect metal4 [expr {$tap - 0.15}] [expr {$track - 0.15}] [expr {$tap + 0.15}] [expr {$inner_y - 3.5}]
        set track [lindex $bottom_tracks [expr {$inner_cap - 1}]]
        set tap [expr {$x + 1.5}]
        srect metal3 [expr {$tap - 0.2}] [expr {$inner_y + 3.9}] [expr {$tap + 0.2}] $track
        svia2 $tap $track

        # outer row: top plate up to the outer channel, bottom plate down
        set track [lindex $outer_tracks [expr {$outer_cap - 1}]]
        set tap [top_tap_x $column]
        srect metal4 [expr {$tap - 0.15}] [expr {$outer_y + 3.5}] [expr {$tap + 0.15}] [expr {$track + 0.15}]
        set track [lindex $bottom_tracks [expr {$outer_cap - 1}]]
        set tap [expr {$x - 2.5}]
        srect metal3 [expr {$tap - 0.2}] [expr {$outer_y - 3.9}] [expr {$tap + 0.2}] $track
        svia2 $tap $track
    }

    # Dummies (columns 0 and 5, and the outer row): top plate strapped to the bottom
    # contact, bottom plates joined on metal3 around the ring and down to vss at the centre
    foreach {column row} {0 0 0 1 0 2 5 0 5 1 5 2 1 2 2 2 3 2 4 2} {
        set x [column_x $column]
        set y0 [lindex $row_y $row]
        set direction [expr {[flipped $column] ? -1 : 1}]
        srect metal4 [expr {$x + 2.8 * $direction}] [expr {$y0 - 1.0}] [expr {$x + 4.5 * $direction}] [expr {$y0 + 1.0}]
    }
    for {set column 0} {$column < 5} {incr column} {
        set x [column_x $column]
        srect metal3 [expr {$x + 4.7}] [expr {$dummy_y - 1.0}] [expr {$x + 6.1}] [expr {$dummy_y + 1.0}]
    }
    foreach column {0 5} {
        set x [column_x $column]
        srect metal3 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $dummy_y
    }
}

foreach side {1 -1} { draw_side }

# Between columns 2 and 3 the units face each other with their top plates, and they belong
# to different pairs. A grounded metal4 line in that gap keeps the plate of one pair from
# the bottom plate of the other. A metal4 sheet over the bottom-plate tracks of the middle
# channel does the same for the tracks, and ties both to a dummy of column 5.
proc gap_shield {} {
    global row_y
    lassign $row_y inner_y outer_y
    set x [expr {([column_x 2] + [column_x 3]) / 2.0}]
    set middle [expr {($inner_y + $outer_y) / 2.0}]
    srect metal4 [expr {$x - 0.15}] [expr {$inner_y - 3.7}] [expr {$x + 0.15}] [expr {$outer_y + 3.7}]
    srect metal4 [expr {[column_x 0] + 4.0}] [expr {$middle - 1.45}] [column_x 5] [expr {$middle + 1.45}]
    srect metal4 [expr {[column_x 5] - 0.15}] [expr {$inner_y + 3.0}] [expr {[column_x 5] + 0.15}] [expr {$middle + 0.15}]
}
foreach side {1 -1} { gap_shield }

# dummy ring to vss and to the centre shield
foreach column {0 5} {
    set x [column_x $column]
    via2 $x 0
    via1 $x 0
    via3 $x 0
}

# Centre shield between the p and n top-plate tracks, on to the east edge
rect metal4 [expr {[column_x 0] - 1.0}] -0.2 [expr {$width - 0.3}] 0.2

# Tracks in the channels
proc draw_tracks {} {
    global side outer_row inner_row centre_tracks outer_tracks bottom_tracks
    global junction east_buses bottom_jog west_bot_buses jog_offsets drop_offsets
    set suffix [expr {$side > 0 ? "p" : "n"}]

    for {set cap 1} {$cap <= 4} {incr cap} {
        set k [expr {$cap - 1}]
        set inner_column [expr {[lsearch $inner_row $cap] + 1}]
        set outer_column [expr {[lsearch $outer_row $cap] + 1}]

        # centre channel, then up to the east bus height
        set y0 [lindex $centre_tracks $k]
        set bus_y [lindex $east_buses $k]
        set jog [expr {$junction + [lindex $jog_offsets $k]}]
        srect metal4 [expr {[top_tap_x $inner_column] - 0.15}] [expr {$y0 - 0.15}] [expr {$jog + 0.15}] [expr {$y0 + 0.15}]
        srect metal4 [expr {$jog - 0.15}] [expr {$y0 - 0.15}] [expr {$jog + 0.15}] [expr {$bus_y + 0.15}]
        net_label top${cap}_$suffix metal4 $jog $y0 $jog $y0

        # outer channel, then down on metal3 to the same bus
        set y1 [lindex $outer_tracks $k]
        set drop [expr {$junction + [lindex $drop_offsets $k]}]
        srect metal4 [expr {[top_tap_x $outer_column] - 0.15}] [expr {$y1 - 0.15}] [expr {$drop + 0.25}] [expr {$y1 + 0.15}]
        svia3 $drop $y1
        srect metal3 [expr {$drop - 0.15}] $bus_y [expr {$drop + 0.15}] $y1
        svia3 $drop $bus_y

        # bottom plates: metal2 in the middle channel, west to metal3 jogs
        set y2 [lindex $bottom_tracks $k]
        set east_end [expr {max([column_x $inner_column] + 1.5, [column_x $outer_column] - 2.5) + 0.25}]
        set jog_x [expr {$bottom_jog + 0.8 * $k}]
        srect metal2 [expr {$jog_x - 0.25}] [expr {$y2 - 0.2}] $east_end [expr {$y2 + 0.2}]
        svia2 $jog_x $y2
        set bus_y [lindex $west_bot_buses $k]
        srect metal3 [expr {$jog_x - 0.2}] $bus_y [expr {$jog_x + 0.2}] $y2
        net_label bot${cap}_$suffix metal2 [expr {$east_end - 1.0}] $y2 [expr {$east_end - 1.0}] $y2
    }
}

foreach side {1 -1} { draw_tracks }

# West bank: the DAC-side switches, the two capacitors of a pair interleaved so that
# their bottom-plate buses have nearly the same length
set west_functions {
    dout1 dout2 dhi1 dhi2 dcm1 dcm2 dlo1 dlo2 din1 din2
    dout3 dout4 dhi3 dhi4 dcm3 dcm4 dlo3 dlo4 rout
}
# East bank: the summing-side switches
set east_functions {svcm1 svcm2 svcm3 svcm4 ssum1 ssum2 ssum3 ssum4 rsum}

proc place_bank {bank functions} {
    global side
    set i 0
    foreach function $functions {
        set x [tgate_x $bank $i]
        foreach side {1 -1} {
            set suffix [expr {$side > 0 ? "p" : "n"}]
            getcell tgate [expr {$side > 0 ? 0 : "v"}] child 0 0 parent [internal $x]i 0i
            identify x${function}_$suffix
        }

        # Gate lines from the north edge through both rows. They run on to the bottom of
        # the n row, past its gate pads, so that both sides see the same gate wiring. In the
        # east bank the top-plate tracks pass beside the rows as well, so there the lines run
        # on to the south edge.
        global top_edge east_bank
        set bottom [expr {$bank == $east_bank ? -$top_edge : -15.4}]
        foreach {gate offset} {g -1.2 gb -1.7} {
            set line [expr {$x + $offset}]
            rect metal2 [expr {$line - 0.16}] $bottom [expr {$line + 0.16}] $top_edge
            pin_later ${gate}_$function metal2 [expr {$line - 0.16}] [expr {$top_edge - 0.5}] [expr {$line + 0.16}] $top_edge
        }
        incr i
    }
}

place_bank $west_bank $west_functions
place_bank $east_bank $east_functions

# West bank wiring
proc west_side {} {
    global side west_bank west_functions bus west_bot_buses output_drop outp_track

    # DAC-side buses run west to a pin on the edge or to their join in the margin
    if {$side > 0} {
        set west_ends {vin 0 hi 0 vcm 0 lo 3.4}
    } else {
        set west_ends {vin 0 hi 0 vcm 4.95 lo 3.35}
    }
    foreach net {vin hi vcm lo} {
        set west [dict get $west_ends $net]
        srect metal3 $west [expr {$bus($net) - 0.2}] [expr {[tgate_x $west_bank 18] + 0.6}] [expr {$bus($net) + 0.2}]
    }
    srect metal3 [tgate_x $west_bank 0] [expr {$bus(out) - 0.2}] [expr {$output_drop + 0.2}] [expr {$bus(out) + 0.2}]
    srect metal3 [expr {$output_drop - 0.2}] $bus(out) [expr {$output_drop + 0.2}] $outp_track

    set i 0
    foreach function $west_functions {
        set x [tgate_x $west_bank $i]
        if {$function eq "rout"} {
            stack [expr {$x - 0.32}] $bus(out) metal3
            stack [expr {$x + 0.32}] $bus(vcm) metal3
        } else {
            regexp {^d(out|hi|cm|lo|in)([1-4])$} $function -> kind cap
            set net [dict get {out out hi hi cm vcm lo lo in vin} $kind]
            stack [expr {$x - 0.32}] [lindex $west_bot_buses [expr {$cap - 1}]] metal3
            stack [expr {$x + 0.32}] $bus($net) metal3
        }
        incr i
    }

    # bottom-plate buses from their group west end to the jogs
    global bottom_jog
    for {set cap 1} {$cap <= 4} {incr cap} {
        set first [lsearch $west_functions dout$cap]
        set y0 [lindex $west_bot_buses [expr {$cap - 1}]]
        srect metal3 [expr {[tgate_x $west_bank $first] - 0.6}] [expr {$y0 - 0.2}] [expr {$bottom_jog + 0.8 * ($cap - 1) + 0.2}] [expr {$y0 + 0.2}]
    }
}

foreach side {1 -1} { west_side }

# West margin: reference and vcm joins between the sides, pins on the west edge
rect metal4 3.4 -3.6 3.8 2.0
via3 3.6 1.8
via3 3.6 -3.4
rect metal4 4.2 -2.0 4.6 3.6
via3 4.4 3.4
via3 4.4 -1.8
rect metal4 5.0 [expr {-$vcm_track - 0.2}] 5.4 [expr {$vcm_track + 0.2}]
via3 5.2 2.6
via3 5.2 -2.6
pin_later vinp metal3 0 0.8 0.6 1.2
pin_later vinn metal3 0 -1.2 0.6 -0.8
pin_later vrefp metal3 0 1.6 0.6 2.0
pin_later vrefn metal3 0 -2.0 0.6 -1.6
pin_later vcm metal3 0 2.4 0.6 2.8

# North and south tracks: outputs on metal3, vcm on metal4
foreach side {1 -1} {
    srect metal3 [expr {$output_drop - 0.2}] [expr {$outp_track - 0.2}] $width [expr {$outp_track + 0.2}]
    srect metal4 5.0 [expr {$vcm_track - 0.2}] [expr {[tgate_x $east_bank 8] + 0.6}] [expr {$vcm_track + 0.2}]
}
pin_later outp metal3 [expr {$width - 0.6}] [expr {$outp_track - 0.2}] $width [expr {$outp_track + 0.2}]
pin_later outn metal3 [expr {$width - 0.6}] [expr {-$outp_track - 0.2}] $width [expr {-$outp_track + 0.2}]

# East bank wiring, the summing node over a grounded metal3 plane
proc east_side {} {
    global side east_bank east_functions east_buses east_sum east_shield east_vcm vcm_track width junction jog_offsets
    set suffix [expr {$side > 0 ? "p" : "n"}]

    # top-plate buses from the junction to each ssum switch
    for {set cap 1} {$cap <= 4} {incr cap} {
        set y0 [lindex $east_buses [expr {$cap - 1}]]
        set end [expr {[tgate_x $east_bank [expr {3 + $cap}]] - 0.07}]
        srect metal4 [expr {$junction + [lindex $jog_offsets [expr {$cap - 1}]] - 0.15}] [expr {$y0 - 0.15}] $end [expr {$y0 + 0.15}]
    }

    # summing node between the centre shield and an outer shield
    set first [tgate_x $east_bank 4]
    srect metal4 [expr {$first - 0.6}] [expr {$east_sum - 0.15}] $width [expr {$east_sum + 0.15}]
    srect metal4 [expr {$first - 1.2}] [expr {$east_shield - 0.15}] [expr {$width - 0.3}] [expr {$east_shield + 0.15}]

    # vcm on metal3 over the svcm switches, and a drop for rsum
    set svcm1 [tgate_x $east_bank 0]
    set svcm4 [tgate_x $east_bank 3]
    srect metal3 [expr {$svcm1 + 0.07}] [expr {$east_vcm - 0.2}] [expr {$svcm4 + 0.57}] [expr {$east_vcm + 0.2}]
    srect metal4 [expr {$svcm1 + 0.12}] $east_vcm [expr {$svcm1 + 0.52}] $vcm_track
    svia3 [expr {$svcm1 + 0.32}] $east_vcm
    set rsum [tgate_x $east_bank 8]
    srect metal4 [expr {$rsum + 0.12}] $east_vcm [expr {$rsum + 0.52}] $vcm_track

    set i 0
    foreach function $east_functions {
        set x [tgate_x $east_bank $i]
        set a [expr {$x - 0.32}]
        set b [expr {$x + 0.32}]
        if {[regexp {^svcm([1-4])$} $function -> cap]} {
            stack $a [lindex $east_buses [expr {$cap - 1}]] metal4
            stack $b $east_vcm metal3
        } elseif {[regexp {^ssum([1-4])$} $function -> cap]} {
            stack $a [lindex $east_buses [expr {$cap - 1}]] metal4
            stack $b $east_sum metal4
        } else {
            stack $a $east_sum metal4
            stack $b $east_vcm metal4
        }
        incr i
    }
    net_label sum$suffix metal4 [expr {$width - 1.0}] $east_sum [expr {$width - 1.0}] $east_sum
}

# n-well continuous across the wider east bank
foreach s {1 -1} {
    rect nwell [expr {$east_bank}] [expr {$s * 5.875}] [expr {[tgate_x $east_bank 8] + 1.155}] [expr {$s * 15.715}]
}

# The plane is painted first and opened around each via stack that passes through it.
set plane_west [expr {$east_bank - 0.4}]
rect metal3 $plane_west [expr {-$plane_top}] [expr {$width - 0.3}] $plane_top
foreach side {1 -1} {
    set i 0
    foreach function $east_functions {
        set x [tgate_x $east_bank $i]
        set holes {}
        if {[string match ssum* $function]} { lappend holes [expr {$x + 0.32}] $east_sum }
        if {$function eq "rsum"} { lappend holes [expr {$x - 0.32}] $east_sum }
        foreach {hx hy} $holes {
            box_um [expr {$hx - 0.65}] [y [expr {$hy - 0.65}]] [expr {$hx + 0.65}] [y [expr {$hy + 0.65}]]
            erase metal3
        }
        incr i
    }
}
foreach side {1 -1} { east_side }

# A top plate floats from its sampling edge to the window end, and the gate lines that switch
# at that edge leave their coupled charge on it. A grounded metal2 line between the drops of
# the top-plate tracks and the east bank keeps that charge small.
set drop_shield [expr {$east_bank - 0.5}]
rect metal2 [expr {$drop_shield - 0.15}] -37.0 [expr {$drop_shield + 0.15}] 37.0
via1 $drop_shield 0

# plane to vss between the gate lines of each switch, shields onto the plane
set i 0
foreach function $east_functions {
    set x [expr {[tgate_x $east_bank $i] - 0.45}]
    via1 $x 0
    via2 $x 0
    incr i
}
set outer_shield_west [expr {[tgate_x $east_bank 4] - 0.9}]
foreach x [list [expr {$plane_west + 0.5}] [expr {$width - 1.0}]] { via3 $x 0 }
foreach side {1 -1} {
    foreach x [list $outer_shield_west [expr {$width - 1.0}]] {
        svia3 $x $east_shield
    }
}

# Ports in the schematic's order
set port_order [concat {vinp vinn sump sumn outp outn vrefp vrefn vcm} $switch_gates {vdd vss}]
pin_later sump metal4 [expr {$width - 0.6}] [expr {$east_sum - 0.15}] $width [expr {$east_sum + 0.15}]
pin_later sumn metal4 [expr {$width - 0.6}] [expr {-$east_sum - 0.15}] $width [expr {-$east_sum + 0.15}]
place_pins $port_order

save mdac_array
writeall force {*}[cellname list children mdac_array]
