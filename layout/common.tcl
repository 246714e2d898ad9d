# Drawing helpers for the Magic layout scripts (coordinates in um)

if {[tech name] ne "sky130A"} {
    error "layout scripts need Magic started with the sky130A rc file"
}
if {![string match */build/layout [pwd]]} {
    error "run the layout scripts from build/layout, where Magic saves the cells"
}

proc internal {value} {
    global internal_per_um
    return [expr {round($value * $internal_per_um)}]
}

proc box_um {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Via centred on x y with square landing pads on both metals
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Instance of a kit device from Magic's own generator, its origin at x y.
# One cell definition is made for each parameter set and reused.
proc device {name parameters x y {orientation 0}} {
    global device_cells drawn_cell
    set parameters [magic::gencell_defaults $name sky130 $parameters]
    set parameters [sky130::${name}_check $parameters]
    set key [list $name $parameters]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$name {*}$parameters]
        load $drawn_cell
    }
    getcell $device_cells($key) $orientation child 0 0 parent [internal $x]i [internal $y]i
    return $device_cells($key)
}

# Fresh, empty cell for a script to draw into
proc start_cell {name} {
    global drawn_cell
    set drawn_cell $name
    load $name -silent

    # Magic's internal units per um, read from the box
    global internal_per_um
    box values 0 0 0 0
    box size 1um 1um
    set internal_per_um [lindex [box values] 2]
    select top cell
    set bbox [box values]
    if {[lindex $bbox 2] > [lindex $bbox 0] || [lindex $bbox 3] > [lindex $bbox 1]} {
        select area
        delete
        select clear
    }
}

# Straight metal pieces centred on a line
proc hbar {layer y x1 x2 {w 0.32}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}
proc vbar {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# metal1 to metal3 at one point
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap strip centred on y: ptap to the substrate or ntap to the n-well, contacted up to locali,
# with a metal1 strip over it where asked
proc tap_strip {type x1 x2 y {metal1 0}} {
    rect $type $x1 [expr {$y - 0.29}] $x2 [expr {$y + 0.29}]
    rect ${type}c [expr {$x1 + 0.12}] [expr {$y - 0.09}] [expr {$x2 - 0.12}] [expr {$y + 0.09}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.09}] [expr {$x2 - 0.2}] [expr {$y + 0.09}]
    if {$metal1} {
        rect metal1 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    }
}

# Gate lines of the array's switches (g and gb of each function), in the schematic's order
set switch_gates {
    g_svcm1 gb_svcm1 g_svcm2 gb_svcm2 g_svcm3 gb_svcm3 g_svcm4 gb_svcm4
    g_ssum1 gb_ssum1 g_ssum2 gb_ssum2 g_ssum3 gb_ssum3 g_ssum4 gb_ssum4
    g_dout1 gb_dout1 g_dout2 gb_dout2 g_dout3 gb_dout3 g_dout4 gb_dout4
    g_dhi1 gb_dhi1 g_dhi2 gb_dhi2 g_dhi3 gb_dhi3 g_dhi4 gb_dhi4
    g_dcm1 gb_dcm1 g_dcm2 gb_dcm2 g_dcm3 gb_dcm3 g_dcm4 gb_dcm4
    g_dlo1 gb_dlo1 g_dlo2 gb_dlo2 g_dlo3 gb_dlo3 g_dlo4 gb_dlo4
    g_din1 gb_din1 g_din2 gb_din2 g_rout gb_rout g_rsum gb_rsum
}

# Ports are collected in pins while a cell is drawn and labelled at the end in the schematic's
# order, each exactly once
proc pin_later {name layer x1 y1 x2 y2} {
    global pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}
proc place_pins {order} {
    global pins
    foreach name $order {
        set found [lsearch -index 0 -all $pins $name]
        if {[llength $found] != 1} {
            error "port $name drawn [llength $found] times"
        }
        lassign [lindex $pins [lindex $found 0]] name layer x1 y1 x2 y2
        pin $name $layer $x1 $y1 $x2 $y2
    }
}

