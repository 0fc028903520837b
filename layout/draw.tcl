# Drawing procedures shared by every leaf's script and the core's: rectangles,
# vias, wires, one generated cell per distinct device, placement by centre,
# ports, and the start and end of a cell's script. Coordinates are in um.
# The generators' geometry below (strip_x, finger_x, res_end) is read off
# their own drawing.

# START AND END
# A cell is drawn from scratch in a folder of its own under build/mag: a .mag
# left from an earlier run would be loaded and drawn over, so the folder is
# emptied first. The old GDS goes too, so that a script error leaves no
# layout behind to be checked.
proc start_layout {cell} {
    global root
    file delete -force $root/build/mag/$cell $root/build/gds/$cell.gds
    file mkdir $root/build/mag/$cell $root/build/gds
    cd $root/build/mag/$cell
}

proc finish_layout {cell} {
    global root
    load $cell
    save $cell
    gds write $root/build/gds/$cell.gds
    quit -noprompt
}
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {name x y} {
    switch $name {
        mcon {square locali $x $y 0.33; square metal1 $x $y 0.35; square mcon $x $y 0.17}
        via1 {square metal1 $x $y 0.38; square metal2 $x $y 0.38; square via1 $x $y 0.26}
        via2 {square metal2 $x $y 0.40; square metal3 $x $y 0.50; square via2 $x $y 0.28}
        via3 {square metal3 $x $y 0.50; square metal4 $x $y 0.50; square via3 $x $y 0.32}
    }
}

# stack from metal1 up to the named metal
proc stack {x y top} {
    foreach name {via1 via2 via3} layer {metal2 metal3 metal4} {
        via $name $x $y
        if {$layer eq $top} break
    }
}

# horizontal or vertical wire of the given width
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# One generated cell for each distinct device, then placed by its centre.
proc device {gen args} {
    global devices
    set key [list $gen {*}$args]
    if {[info exists devices($key)]} {return $devices($key)}
    set p [sky130::${gen}_defaults]
    foreach {k v} $args {dict set p $k $v}
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen scratch_device {*}$p
    select cell scratch_device
    set devices($key) [instance list celldef scratch_device]
    delete
    return $devices($key)
}

proc place {def x y {orient ""}} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    select clear
}

proc nfet {w l nf gate} {
    set top [expr {$gate eq "top"}]
    device sky130_fd_pr__nfet_01v8 w [expr {double($w) / $nf}] l $l nf $nf topc $top botc [expr {1 - $top}]
}

proc pfet {w l nf gate} {
    set top [expr {$gate eq "top"}]
    device sky130_fd_pr__pfet_01v8 w [expr {double($w) / $nf}] l $l nf $nf topc $top botc [expr {1 - $top}]
}

# res_high_po by its width, one of the kit's generators
proc res {w l args} {
    set name [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    device sky130_fd_pr__res_high_po_$name l $l {*}$args
}

# Generator geometry, from its own drawing: finger pitch l + 0.29, source and
# drain strips w tall and offset 0.155 away from the gate contacts, which sit
# 0.16 beyond them. Resistor contacts are centred 1.0 beyond l/2.
proc strip_x {l nf k} {expr {($k - $nf / 2.0) * ($l + 0.29)}}
proc finger_x {l nf k} {expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}}
proc res_end {l} {expr {$l / 2.0 + 1.0}}

# a port labelled on metal, a 0.4 um square at its centre
proc pin {net number x y layer} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net FreeSans 0.2u 0 0 0 c $layer
    port make $number
}

# an inner net named on metal, so that the extraction keeps the schematic's name
proc tag {net x y layer} {
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $net FreeSans 0.2u 0 0 0 c $layer
}
