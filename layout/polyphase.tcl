set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout polyphase
load polyphase -force

# SIZES
# Capacitors are columns of equal MIM units and resistors rows of 2.85 um
# units, as the schematic gives them: unit size, units a phase, units a column.
set caps {
    C1 {19.975 4 2}
    C2 {19.745 2 1}
    C3 {14.06 2 1}
    CO {22.285 4 2}
}
set resistors {
    R1 {9.26 4}
    R2 {7.51 2}
    R3 {12.77 2}
}
set rb_l 12.38

# PLACEMENT
# Every stage is one row: its resistor units in the middle, its capacitor
# columns on both sides, four a side. Columns run in phase order from the
# middle outwards and mirror about x = 0, so every phase of a stage shares one
# centroid. The units of a column belong to one phase and are joined plate to
# plate, which keeps the rows, and so the buses, short. Each row's nodes run
# on buses in the band above it, each bus between two VSS shields.
set phases {0 90 180 270}
set cap_pitch 25.5
set cap_gap 33.0           ;# middle of the row to the first column's edge
set res_pitch 3.33         ;# the 2.85 um generator's unit pitch
set rb_pitch 0.83
set bus_pitch 1.6          ;# bus to shield
set bus_w 0.3
set shield_w 0.2
set row_margin 1.2
set lane_top -0.8          ;# resistor lanes to the band above and below
set lane_bottom 0.8
set cap_top -3.0           ;# capacitor top plate (metal4) and bottom plate (metal3) lanes
set cap_bottom 3.0
set cap_gap_y 1.2          ;# between the bottom plates of a column

proc column_order {units} {
    set order {}
    for {set k 0} {$k < $units} {incr k} {
        set turn [expr {($k / 4) % 2}]
        lappend order [expr {$turn ? 3 - $k % 4 : $k % 4}]
    }
    return $order
}

# column positions of a row: x and phase index, mirrored about x = 0
proc cap_columns {} {
    global cap_pitch cap_gap
    set result {}
    set k 0
    foreach phase {0 1 2 3} {
        set x [expr {$cap_gap + $cap_pitch * ($k + 0.5)}]
        lappend result [expr {-$x}] $phase $x $phase
        incr k
    }
    return $result
}

proc res_columns {units} {
    global res_pitch
    set order [column_order [expr {$units / 2}]]
    set order [concat [lreverse $order] $order]
    set count [expr {[llength $order] + 2}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k - ($count - 1) / 2.0) * $res_pitch}]
        if {$k == 0 || $k == $count - 1} {
            lappend result $x dummy
        } else {
            lappend result $x [lindex $order [expr {$k - 1}]]
        }
    }
    return $result
}

# BANDS
# A band is VSS shields and buses from the bottom; returns the y of its top edge.
proc band {name y0 nets} {
    global bus_pitch bus_y band_bottom band_top band_shields
    set y [expr {$y0 + 0.15}]
    set band_bottom($name) $y0
    set band_shields($name) {}
    lappend band_shields($name) $y
    foreach net $nets {
        set y [expr {$y + $bus_pitch}]
        set bus_y($name,$net) $y
        set y [expr {$y + $bus_pitch}]
        lappend band_shields($name) $y
    }
    set band_top($name) [expr {$y + 0.15}]
    return $band_top($name)
}

# LANES
# Every lane crosses its whole band, whatever bus it lands on, so every phase
# has the same stub length and crosses the other phases' buses alike.
proc metal1_lane {x y_from band net {down 0}} {
    global band_bottom band_top bus_y
    set y_end [expr {$down ? $band_bottom($band) : $band_top($band)}]
    vwire metal1 $x $y_from $y_end 0.3
    via via1 $x $bus_y($band,$net)
}

proc top_plate_lane {x y_from band net} {
    global band_top bus_y
    vwire metal4 $x $y_from $band_top($band) 0.6
    via via3 $x $bus_y($band,$net)
    via via2 $x $bus_y($band,$net)
}

proc bottom_plate_lane {x y_from band net} {
    global band_bottom bus_y
    vwire metal3 $x $band_bottom($band) $y_from 0.6
    via via2 $x $bus_y($band,$net)
}

# BUSES AND SHIELDS
proc band_lines {name x_bus x_shield} {
    global bus_y band_shields bus_w shield_w
    foreach key [array names bus_y $name,*] {
        hwire metal2 [expr {-$x_bus}] $x_bus $bus_y($key) $bus_w
    }
    foreach y $band_shields($name) {
        hwire metal2 [expr {-$x_shield}] $x_shield $y $shield_w
        foreach s {-1 1} {via via2 [expr {$s * $x_shield}] $y}
    }
}

# RESISTOR ROW
# Dummies at both ends are tied to VSS at both ends, and their lower lanes
# tie the guard ring.
proc res_row {l units y band_low band_high low_nets high_nets} {
    global res_pitch lane_top lane_bottom band_shields
    set def [res 2.85 $l nx [expr {$units + 2}]]
    place $def 0 $y
    set pad [res_end $l]
    set ring [expr {$y - $l / 2.0 - 2.645}]
    foreach {x phase} [res_columns $units] {
        set y_low [expr {$y - $pad}]
        set y_high [expr {$y + $pad}]
        if {$phase eq "dummy"} {
            vwire metal1 [expr {$x + $lane_bottom}] [lindex $band_shields($band_low) 0] $y_low 0.3
            via via1 [expr {$x + $lane_bottom}] [lindex $band_shields($band_low) 0]
            via mcon [expr {$x + $lane_bottom}] $ring
            vwire metal1 [expr {$x + $lane_top}] $y_high [lindex $band_shields($band_high) end] 0.3
            via via1 [expr {$x + $lane_top}] [lindex $band_shields($band_high) end]
            continue
        }
        metal1_lane [expr {$x + $lane_bottom}] $y_low $band_low [lindex $low_nets $phase] 1
        metal1_lane [expr {$x + $lane_top}] $y_high $band_high [lindex $high_nets $phase]
    }
}

# CAPACITOR ROW
# Top plates up to the band above, bottom plates down to the band below, so
# every bottom plate sits on the driven side. In a column the top plates are
# bridged on metal4, and the bottom plates merge into one metal3 piece.
proc cap_half {w stack} {
    global cap_gap_y
    expr {($stack * ($w + 0.4) + ($stack - 1) * $cap_gap_y) / 2.0}
}

proc cap_row {w stack y band_low band_high low_nets high_nets} {
    global cap_top cap_bottom cap_gap_y
    set def [device sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    set pitch [expr {$w + 0.4 + $cap_gap_y}]
    set y_first [expr {$y - ($stack - 1) / 2.0 * $pitch}]
    set y_last [expr {$y + ($stack - 1) / 2.0 * $pitch}]
    foreach {x phase} [cap_columns] {
        for {set k 0} {$k < $stack} {incr k} {
            set y_unit [expr {$y_first + $k * $pitch}]
            place $def $x $y_unit
            if {$k == 0} continue
            vwire metal4 [expr {$x + $cap_top}] [expr {$y_unit - $pitch + $w / 2.0 - 0.7}] [expr {$y_unit - $w / 2.0 + 0.7}] 0.6
            rect metal3 [expr {$x - $w / 2.0 - 0.93}] [expr {$y_unit - $pitch + $w / 2.0}] [expr {$x + $w / 2.0 + 0.93}] [expr {$y_unit - $w / 2.0}]
        }
        top_plate_lane [expr {$x + $cap_top}] [expr {$y_last + $w / 2.0 - 0.7}] $band_high [lindex $high_nets $phase]
        bottom_plate_lane [expr {$x + $cap_bottom}] [expr {$y_first - $w / 2.0 + 0.1}] $band_low [lindex $low_nets $phase]
    }
}

# node nets of each band, by phase
set nodes(IN) {INP INP INN INN}
foreach stage {1 2 3} {
    set nodes(N$stage) {}
    foreach phase $phases {lappend nodes(N$stage) n${stage}_$phase}
}
set nodes(OUT) {P0 P90 P180 P270}

# the capacitor of each phase takes the node of the phase before it
proc previous {nets} {concat [lrange $nets end end] [lrange $nets 0 end-1]}

# ROWS, FROM THE INPUTS UP
set x_full [expr {$cap_gap + 4 * $cap_pitch}]
set x_shield [expr {$x_full + 1.5}]

set y [band IN 1.0 {INP INN}]
set stages {
    1 C1 R1 IN N1
    2 C2 R2 N1 N2
    3 C3 R3 N2 N3
}
foreach {stage cap res low high} $stages {
    lassign [dict get $caps $cap] w units stack
    lassign [dict get $resistors $res] l res_units
    set half [expr {max([cap_half $w $stack], $l / 2.0 + 2.73)}]
    set y_row($stage) [expr {$y + $row_margin + $half}]
    set y [band $high [expr {$y_row($stage) + $half + $row_margin}] $nodes($high)]
}
lassign [dict get $caps CO] w units stack
set half [cap_half $w $stack]
set y_row(O) [expr {$y + $row_margin + $half}]
set y [band OUT [expr {$y_row(O) + $half + $row_margin}] $nodes(OUT)]

# the output returns above the outputs, VCM on top
set rb_half [expr {$rb_l / 2.0 + 2.73}]
set y_rb [expr {$y + $row_margin + $rb_half}]
set y_vcm [expr {$y_rb + $rb_half + $row_margin + 0.5}]
set y_top [expr {$y_vcm + 1.5}]

foreach {stage cap res low high} $stages {
    lassign [dict get $caps $cap] w units stack
    lassign [dict get $resistors $res] l res_units
    res_row $l [expr {$res_units * 4}] $y_row($stage) $low $high $nodes($low) $nodes($high)
    cap_row $w $stack $y_row($stage) $low $high [previous $nodes($low)] $nodes($high)
}
lassign [dict get $caps CO] w units stack
cap_row $w $stack $y_row(O) N3 OUT $nodes(N3) $nodes(OUT)

foreach name {IN N1 N2 N3 OUT} {band_lines $name $x_full $x_shield}

# OUTPUT RETURNS
# one unit a phase in phase order; the ring ties through its corner to the
# shield below
set rb [res 0.35 $rb_l nx 4]
place $rb 0 $y_rb
set end [res_end $rb_l]
foreach phase {0 1 2 3} net $nodes(OUT) {
    set x [expr {($phase - 1.5) * $rb_pitch}]
    metal1_lane $x [expr {$y_rb - $end}] OUT $net 1
    vwire metal1 $x [expr {$y_rb + $end}] $y_vcm 0.25
    via via1 $x $y_vcm
}
set x_corner [expr {-1.5 * $rb_pitch - 0.74}]
set y_corner [expr {$y_rb - $rb_l / 2.0 - 2.645}]
via mcon $x_corner $y_corner
vwire metal1 $x_corner [lindex $band_shields(OUT) end] $y_corner 0.3
via via1 $x_corner [lindex $band_shields(OUT) end]
hwire metal2 -2.0 8.05 $y_vcm 0.4

# inner nodes named for probes
foreach band {N1 N2 N3} {
    foreach net $nodes($band) {
        box 0um $bus_y($band,$net)um 0um $bus_y($band,$net)um
        label $net FreeSans 0.2u 0 0 0 c metal2
    }
}

# VSS SPINES, both edges
foreach s {-1 1} {
    vwire metal3 [expr {$s * $x_shield}] 0 $y_top 1.0
}

# PORTS
# Inputs on the bottom edge; outputs and VCM on the top edge at the core's
# channel lines, P0 outermost.
foreach net {INP INN} x {-31.8 31.8} {
    vwire metal3 $x 0 [expr {$bus_y(IN,$net) + 0.25}] 0.5
    via via2 $x $bus_y(IN,$net)
}
foreach net {P0 P90 P180 P270} x {13.4 12.0 10.6 9.2} {
    vwire metal3 $x [expr {$bus_y(OUT,$net) - 0.25}] $y_top 0.5
    via via2 $x $bus_y(OUT,$net)
}
vwire metal3 7.8 [expr {$y_vcm - 0.25}] $y_top 0.5
via via2 7.8 $y_vcm

set places [dict create INP {-31.8 0.3} INN {31.8 0.3} VSS [list [expr {-$x_shield}] 0.5]]
foreach net {P0 P90 P180 P270 VCM} x {13.4 12.0 10.6 9.2 7.8} {
    dict set places $net [list $x [expr {$y_top - 0.3}]]
}
set number 0
foreach net {INP INN P0 P90 P180 P270 VCM VSS} {
    incr number
    pin $net $number {*}[dict get $places $net] metal3
}

finish_layout polyphase
