set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout offset_dac
load offset_dac -force

# UNIT ARRAY
# Two rows of nine drain strips, each strip shared by two W=1 L=4 fingers.
# The rows are point images of each other, so every bit of two or more units
# shares the array's centroid; bit 0 and the extra unit take the two middle
# strips. A half-used strip pairs its unit with a finger held off (gate on
# VSS). Each row ends in a dummy finger with every terminal on VSS.
set slots(A) {4 4 3 1 0 2 3 4 4}
set slots(B) {4 4 3 2 x 1 3 4 4}
set active(A) {{} {} {} left left {} {} {} {}}
set active(B) {{} {} {} {} right right {} {} {}}

# SWITCHES
# One P and one N switch a unit, the pairs in ruler order (bit 4 every second
# pair) so that every bit spreads over the row; the extra unit's switch first.
set ruler {}
for {set n 1} {$n < 32} {incr n} {
    set bit 4
    for {set m $n} {$m % 2 == 0} {set m [expr {$m / 2}]} {incr bit -1}
    lappend ruler $bit
}

set bus_pitch 0.9
set jumper_pitch 1.0

# BANDS AND BUSES
# A band is a stack of metal3 buses; rows drop to them on metal2. Nets that
# appear in more than one band are joined by metal4 jumpers in a column left
# of the array.
proc band {name y0 nets} {
    global bus bus_pitch
    set k 0
    foreach net $nets {
        set bus($name,$net) [expr {$y0 + $bus_pitch * ($k + 0.5)}]
        incr k
    }
    expr {$y0 + $bus_pitch * $k}
}

proc tap {name net x} {
    global taps
    lappend taps($name,$net) $x
}

proc drop_to {x y_from name net} {
    global bus
    via via1 $x $y_from
    vwire metal2 $x $y_from $bus($name,$net) 0.3
    via via2 $x $bus($name,$net)
    tap $name $net $x
}

# ROWS
# Every strip gets a metal1 stub above it and drops up to the band above;
# every gate drops down to the band below. The guard ring ties on its right
# side to ring_net in the band above.
proc mos_row {def type l nf fw x y strips gates up down ring_net} {
    set offset [expr {$type eq "p" ? 0.18 : 0.155}]
    set gate_dy [expr {$type eq "p" ? 0.40 : 0.35}]
    place $def $x $y
    set top [expr {$y + $fw / 2.0 + $offset}]
    set bottom [expr {$y - $fw / 2.0 + $offset}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq ""} continue
        set xs [expr {$x + [strip_x $l $nf $k]}]
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
        drop_to $xs [expr {$top + 0.265}] $up $net
    }
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        if {$net eq ""} continue
        drop_to [expr {$x + [finger_x $l $nf $k]}] [expr {$bottom - $gate_dy}] $down $net
    }
    set x_ring [expr {$x + [strip_x $l $nf $nf] + 0.57}]
    via mcon $x_ring $y
    drop_to $x_ring $y $up $ring_net
}

proc row_half {fw} {expr {$fw / 2.0 + 1.1}}

# FLOORPLAN, FROM THE BOTTOM
set unit_def [nfet 20 4 20 bottom]
set switch_def [nfet [expr {0.42 * 63}] 0.5 63 bottom]
set driver_n [nfet 0.42 0.5 1 bottom]
set driver_p [pfet 1 0.5 1 bottom]
set rs_l 2.36
set rs_def [device sky130_fd_pr__res_high_po_0p69 l $rs_l nx 4]

set strip_nets {VSS s0 s1 s2 s3 s4 xs}
set switch_gates {VSW bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4}

set y [band GA 1.0 {VBK VSS}]
set y_row(A) [expr {$y + [row_half 1]}]
set y [band SA [expr {$y_row(A) + [row_half 1]}] [concat $strip_nets VBK]]
set y_row(B) [expr {$y + [row_half 1]}]
set y [band SB [expr {$y_row(B) + [row_half 1]}] [concat $strip_nets $switch_gates]]
set y_switch [expr {$y + [row_half 0.42]}]
set y [band SS [expr {$y_switch + [row_half 0.42]}] {VSS RP RN s0 s1 s2 s3 s4 xs}]
set rs_half [expr {$rs_l / 2.0 + 2.0}]
set y_rs [expr {$y + $rs_half}]
set y [band TOP [expr {$y_rs + $rs_half}] {VSS VB}]
set y_top [expr {$y + 1.0}]

# UNIT ROWS
foreach name {A B} {
    set strips {VSS VSS}
    set gates {VSS}
    foreach bit $slots($name) side $active($name) {
        set net [expr {$bit eq "x" ? "xs" : "s$bit"}]
        lappend strips $net VSS
        lappend gates [expr {$side eq "right" ? "VSS" : "VBK"}] [expr {$side eq "left" ? "VSS" : "VBK"}]
    }
    lappend strips VSS
    lappend gates VSS
    set up [expr {$name eq "A" ? "SA" : "SB"}]
    set down [expr {$name eq "A" ? "GA" : "SA"}]
    mos_row $unit_def n 4 20 1 0 $y_row($name) $strips $gates $up $down VSS
}

# SWITCH ROW
set strips {xs RP}
set gates {VSW}
set k 0
foreach bit $ruler {
    if {$k % 2 == 0} {
        lappend strips s$bit RN
        lappend gates bn$bit bp$bit
    } else {
        lappend strips s$bit RP
        lappend gates bp$bit bn$bit
    }
    incr k
}
mos_row $switch_def n 0.5 63 0.42 0 $y_switch $strips $gates SS SB VSS

# RETURN RESISTORS
# R_S for RP and RN side by side between two dummies tied to VSS, right of
# the switch row
set x_rs 34.0
place $rs_def $x_rs $y_rs
set end [res_end $rs_l]
foreach net {VSS RP RN VSS} k {0 1 2 3} {
    set x [expr {$x_rs + ($k - 1.5) * 1.17}]
    drop_to $x [expr {$y_rs - $end}] SS $net
    drop_to $x [expr {$y_rs + $end}] TOP [expr {$net eq "VSS" ? "VSS" : "VB"}]
}
set x_ring [expr {$x_rs + 2 * 1.17 + 0.325}]
via mcon $x_ring $y_rs
drop_to $x_ring $y_rs TOP VSS

# BIT DRIVERS
# Below the array, apart from it: per bit an inverter from OFS to bn and one
# from bn to bp, NMOS row below and PMOS row above.
set x_drivers -40.0
set driver_pitch 4.0
set y [band D0 -46.0 {OFS0 OFS1 OFS2 OFS3 OFS4 bn0 bn1 bn2 bn3 bn4}]
set y_n [expr {$y + [row_half 0.42]}]
set y [band D1 [expr {$y_n + [row_half 0.42]}] {VSS bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4 OFS0 OFS1 OFS2 OFS3 OFS4 bnp0 bnp1 bnp2 bnp3 bnp4}]
set y_p [expr {$y + [row_half 1]}]
band D2 [expr {$y_p + [row_half 1]}] {VSW bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4}
set y_bottom -47.0
for {set bit 0} {$bit < 5} {incr bit} {
    foreach stage {A B} input [list OFS$bit bn$bit] output [list bn$bit bp$bit] {
        set x [expr {$x_drivers + $driver_pitch * (2 * $bit + ($stage eq "B"))}]
        mos_row $driver_n n 0.5 1 0.42 $x $y_n [list $output VSS] [list $input] D1 D0 VSS
        set gate_net [expr {$stage eq "A" ? "OFS$bit" : "bnp$bit"}]
        mos_row $driver_p p 0.5 1 1 $x $y_p [list $output VSW] [list $gate_net] D2 D1 VSW
    }
}

# JUMPERS AND BUSES
# The PMOS gates of the B stage land on a bus of their own in D1 (bnp), above
# the NMOS strips, and join bn through its jumper.
proc joined {net} {
    if {[string match bnp* $net]} {return bn[string range $net 3 end]}
    return $net
}

set x_jumper -46.0
set pins_bottom {VBK VSW VSS}
set pins_top {RP RN VB}
set nets {}
foreach key [array names taps] {
    set net [joined [lindex [split $key ,] 1]]
    lappend members($net) $key
    if {$net ni $nets} {lappend nets $net}
}
foreach net [lsort $nets] {
    set ys {}
    foreach key $members($net) {lappend ys $bus($key)}
    if {[llength $ys] < 2 && $net ni $pins_bottom && $net ni $pins_top} continue
    set x_jump($net) $x_jumper
    set x_jumper [expr {$x_jumper - $jumper_pitch}]
    foreach key $members($net) {
        lassign [split $key ,] name raw
        tap $name $raw $x_jump($net)
        via via3 $x_jump($net) $bus($key)
    }
    set ys [lsort -real $ys]
    set y_low [expr {$net in $pins_bottom ? $y_bottom : [lindex $ys 0] - 0.25}]
    set y_high [expr {$net in $pins_top ? $y_top : [lindex $ys end] + 0.25}]
    vwire metal4 $x_jump($net) $y_low $y_high 0.5
}
set x_left [expr {$x_jumper - 1.0}]
foreach bit {0 1 2 3 4} {tap D0 OFS$bit $x_left}
foreach key [array names taps] {
    set xs [lsort -real $taps($key)]
    hwire metal3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] $bus($key) 0.5
}

# inner nets named for probes
foreach net {s0 s1 s2 s3 s4 xs bn0 bn1 bn2 bn3 bn4 bp0 bp1 bp2 bp3 bp4} {
    set key [lindex [lsort [array names taps *,$net]] 0]
    set x [lindex [lsort -real $taps($key)] 0]
    box ${x}um $bus($key)um ${x}um $bus($key)um
    label $net FreeSans 0.2u 0 0 0 c metal3
}

# PORTS
set number 0
foreach net {OFS0 OFS1 OFS2 OFS3 OFS4 RP RN VB VBK VSW VSS} {
    incr number
    if {[string match OFS* $net]} {
        pin $net $number [expr {$x_left + 0.25}] $bus(D0,$net) metal3
    } elseif {$net in $pins_top} {
        pin $net $number $x_jump($net) [expr {$y_top - 0.3}] metal4
    } else {
        pin $net $number $x_jump($net) [expr {$y_bottom + 0.3}] metal4
    }
}

finish_layout offset_dac
