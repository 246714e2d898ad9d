# MDAC core: the capacitor array, the OTA east of it and the CMFB east of the OTA

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir mdac_array.tcl]
set array_pins $pins
source [file join $layout_dir ota.tcl]
source [file join $layout_dir cmfb.tcl]
source [file join $layout_dir common.tcl]
start_cell mdac

# Floorplan (um). The array keeps its own origin, so its pins are the core's coordinates.
# The OTA's inputs sit symmetrically about the array's centre line, its outputs face the gap.
set top 50.5
set ota_x 174.6
set ota_y -30.5
set cmfb_x 271.6
set cmfb_y 10.5
set east [expr {$cmfb_x + 35.0}]

proc place_block {cell name x y} {
    getcell $cell 0 child 0 0 parent [internal $x]i [internal $y]i
    identify $name
}
place_block mdac_array xarray 0 0
place_block ota xota $ota_x $ota_y
place_block cmfb xcmfb $cmfb_x $cmfb_y

# The array script leaves its pin list in pins. Its west-edge and gate-line pins become the
# core's; the outputs, summing nodes and rails get pins of their own below.
set pins {}
foreach entry $array_pins {
    if {[lindex $entry 0] ni {sump sumn outp outn vdd vss}} { lappend pins $entry }
}

# Summing nodes from the array's east edge to the OTA inputs, on metal4 between the centre
# shield and an outer shield, over the array's grounded metal3 plane carried on into the gap
set jog_x 170.95
set via_x [expr {$ota_x - 0.75}]
set input_y [expr {$ota_y + 35.35}]
rect metal4 169.0 -0.2 [expr {$ota_x - 0.3}] 0.2
rect metal4 171.5 -4.2 [expr {$ota_x - 0.3}] 4.2
rect metal3 169.0 -5.7 [expr {$via_x - 0.75}] 5.7
foreach {s net} {1 sump -1 sumn} {
    set y_in [expr {$s * $input_y}]
    rect metal4 169.4 [expr {$s * 0.95}] [expr {$jog_x + 0.15}] [expr {$s * 1.25}]
    rect metal4 [expr {$jog_x - 0.15}] [expr {$s * 0.95}] [expr {$jog_x + 0.15}] [expr {$y_in + $s * 0.15}]
    rect metal4 [expr {$jog_x - 0.15}] [expr {$y_in - 0.15}] $via_x [expr {$y_in + 0.15}]
    via3 $via_x $y_in
    via2 $via_x $y_in
    rect metal2 $via_x [expr {$y_in - 0.16}] [expr {$ota_x + 0.6}] [expr {$y_in + 0.16}]
    pin_later $net metal4 171.5 [expr {$y_in - 0.15}] 172.1 [expr {$y_in + 0.15}]

    # outer shield
    rect metal4 169.0 [expr {$s * 2.35}] 170.4 [expr {$s * 2.65}]
    rect metal4 170.1 [expr {$s * 2.35}] 170.4 [expr {$s * 5.7}]
    rect metal4 170.1 [expr {$s * 5.4}] [expr {$ota_x - 0.3}] [expr {$s * 5.7}]
}

# OTA outputs (drvp, drvn) on metal4 to the north and south edges, each beside the output
# that the array and the CMFB share (outp, outn), so that the level above joins them in a
# micron. The outputs run on metal3 over and under the OTA to the CMFB.
set output_x 270.1
foreach {s drive output ota_pin cmfb_pin} {1 drvp outp 60.8 21.5 -1 drvn outn 11.0 7.0} {
    set y_ota [expr {$ota_y + $ota_pin}]
    set y_cmfb [expr {$cmfb_y + $cmfb_pin}]
    set edge [expr {$s * $top}]
    rect metal4 171.6 [expr {$y_ota - 1.0}] [expr {$ota_x + 0.6}] [expr {$y_ota + 1.0}]
    rect metal4 171.6 [expr {$y_ota - $s * 1.0}] 172.4 $edge
    pin_later $drive metal4 171.6 [expr {$edge - $s * 0.6}] 172.4 $edge

    rect metal3 169.4 [expr {$s * 46.9}] [expr {$output_x + 0.3}] [expr {$s * 47.3}]
    rect metal3 170.2 [expr {$s * 46.9}] 170.8 $edge
    pin_later $output metal3 170.2 [expr {$edge - $s * 0.6}] 170.8 $edge
    rect metal3 [expr {$output_x - 0.3}] [expr {$s * 47.3}] [expr {$output_x + 0.3}] [expr {$y_cmfb - $s * 0.5}]
    rect metal3 [expr {$output_x - 0.3}] [expr {$y_cmfb - 0.5}] [expr {$cmfb_x + 0.9}] [expr {$y_cmfb + 0.5}]
}

# CMFB output to the OTA's cmfb input
set cmfb_out_x [expr {$cmfb_x + 21.22}]
set cmfb_in_y [expr {$ota_y + 11.45}]
rect metal2 [expr {$ota_x + 93.4}] [expr {$cmfb_in_y - 0.16}] $cmfb_out_x [expr {$cmfb_in_y + 0.16}]
via2 $cmfb_out_x $cmfb_in_y
rect metal3 [expr {$cmfb_out_x - 0.15}] $cmfb_in_y [expr {$cmfb_out_x + 0.15}] [expr {$cmfb_y + 0.6}]
pin_later cmfb metal3 [expr {$cmfb_out_x - 0.15}] [expr {$cmfb_y - 2.0}] [expr {$cmfb_out_x + 0.15}] [expr {$cmfb_y - 1.4}]

# vcm from the array's vcm track along the north edge to a riser east of the CMFB
set vcm_x [expr {$cmfb_x + 33.5}]
set vcm_y 49.75
rect metal4 166.8 48.1 168.95 48.5
via3 168.7 48.3
rect metal3 168.45 48.3 168.95 $vcm_y
via2 168.7 $vcm_y
rect metal2 168.7 [expr {$vcm_y - 0.2}] $vcm_x [expr {$vcm_y + 0.2}]
via2 $vcm_x $vcm_y

# References into the CMFB, each strap at the height of the CMFB pin it serves
set cmfb_pin_y {vbcm 17.7 vcm 18.4 p1 13.8 p1b 14.3 p2 14.8 p2b 15.3}
foreach {net cmfb_pin} {vcm vcm vbcm vbcm} {
    set y [expr {$cmfb_y + [dict get $cmfb_pin_y $cmfb_pin]}]
    if {$net eq "vcm"} {
        rect metal2 [expr {$cmfb_x + 32.0}] [expr {$y - 0.16}] $vcm_x [expr {$y + 0.16}]
        via2 $vcm_x $y
        rect metal3 [expr {$vcm_x - 0.2}] $y [expr {$vcm_x + 0.2}] $vcm_y
    } else {
        rect metal2 [expr {$cmfb_x + 32.0}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
        pin_later $net metal2 [expr {$east - 0.6}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
    }
}

# CMFB clocks and OTA biases out to the east edge
foreach {net cmfb_pin} {cmfb_p1 p1 cmfb_p1b p1b cmfb_p2 p2 cmfb_p2b p2b} {
    set y [expr {$cmfb_y + [dict get $cmfb_pin_y $cmfb_pin]}]
    rect metal2 [expr {$cmfb_x + 32.0}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
    pin_later $net metal2 [expr {$east - 0.6}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
}
foreach {net ota_pin} {vbn 10.45 vbcn 22.35 vbcp 39.105} {
    set y [expr {$ota_y + $ota_pin}]
    rect metal2 [expr {$ota_x + 93.4}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
    pin_later $net metal2 [expr {$east - 0.6}] [expr {$y - 0.16}] $east [expr {$y + 0.16}]
}

# Supply rails along the north and south edges, with straps to the OTA's and the CMFB's rails
rect metal1 0 [expr {$top - 1.0}] $east $top
rect metal1 0 [expr {-$top}] $east [expr {1.0 - $top}]
foreach x {10.0 47.0 84.0} {
    set x [expr {$ota_x + $x}]
    rect metal1 [expr {$x - 1.0}] [expr {$ota_y + 72.5}] [expr {$x + 1.0}] [expr {$top - 0.5}]
    rect metal1 [expr {$x - 1.0}] [expr {0.5 - $top}] [expr {$x + 1.0}] [expr {$ota_y + 0.5}]
}
foreach x {2.0 16.0 29.0} {
    set x [expr {$cmfb_x + $x}]
    rect metal1 [expr {$x - 1.0}] [expr {$cmfb_y + 28.0}] [expr {$x + 1.0}] [expr {$top - 0.5}]
}
foreach x {5.0 25.0} {
    set x [expr {$cmfb_x + $x}]
    rect metal1 [expr {$x - 1.0}] [expr {0.5 - $top}] [expr {$x + 1.0}] [expr {$cmfb_y + 0.5}]
}
pin_later vdd metal1 0 [expr {$top - 1.0}] $east $top
pin_later vss metal1 0 [expr {-$top}] $east [expr {1.0 - $top}]

# Ports in the schematic's order
set port_order [concat {vinp vinn outp outn drvp drvn sump sumn cmfb vrefp vrefn vcm} \
    $switch_gates {cmfb_p1 cmfb_p1b cmfb_p2 cmfb_p2b vbn vbcn vbcp vbcm vdd vss}]
place_pins $port_order

save mdac
gds write mdac.gds
quit -noprompt
