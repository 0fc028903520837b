set root [file normalize [file join [file dirname [info script]] ..]]

# Cells are drawn from scratch: a .mag left from an earlier run would be
# loaded and drawn over, so the folder is emptied first.
file delete -force $root/build/mag
file mkdir $root/build/mag $root/build/gds
cd $root/build/mag

# MULTIPLIER SIZES
# The tail, R_M and R_E may still be resized: each is set here once.
set tail_w 50             ;# total width, um
set tail_l 1
set tail_nf 5
set rm_w 5.73
set rm_l 19.88
set re_w 5.73
set re_l 0                ;# 0: no R_E, the lower pair shares one tail node

# FIXED SIZES
set unit_w 4.7            ;# adder unit input device, nf 2
set unit_tail_w 2.07
set unit_re_l 43.19
set rl_l 33.98
set quad_w 50             ;# lower pair and quad, nf 10 each
set port_r_l 47.5
set cap_unit 16           ;# 2 x 2 units of 16 um for the 32 um capacitor

# DRAWING HELPERS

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

proc res {w l} {
    set name [dict get {0.35 0p35 5.73 5p73} $w]
    device sky130_fd_pr__res_high_po_$name l $l
}

# Generator geometry, from its own drawing: finger pitch l + 0.29, source and
# drain strips w tall and offset 0.155 away from the gate contacts, which sit
# 0.16 beyond them. Resistor contacts are centred 1.0 beyond l/2.
proc strip_x {l nf k} {expr {($k - $nf / 2.0) * ($l + 0.29)}}
proc finger_x {l nf k} {expr {($k + 0.5 - $nf / 2.0) * ($l + 0.29)}}
proc res_end {l} {expr {$l / 2.0 + 1.0}}

# ADDER COLUMN
# One unit of a pair: R_E upright in the middle, each half below and above it
# with its tail device next to R_E and its input device outside. Column
# origin at the centre of R_E; the upper half mirrors the lower one.

set pitch 3.7
set re_end [res_end $unit_re_l]
set y_tail -26.425
set x_tail -0.645
set y_input -30.415

# bus heights in the lower half; the upper half uses -y
set bus(VSS) [expr {$y_tail + 0.5}]
set bus(VBN) [expr {$y_tail - 1.155}]
set bus(OUTN) [expr {$y_input - 0.45}]
set bus(OUTP) [expr {$y_input + 0.65}]
foreach name {AP AN BP BN VCM} k {0 1 2 3 4} {
    set bus($name) [expr {$y_input - 2.3 - 0.9 * $k}]
}
foreach name {sa1 sa2 sb1 sb2 sca1 sca2 scb1 scb2} k {0 1 2 3 4 5 6 7} {
    set bus($name) [expr {-14.2 - 0.9 * $k}]
}
set column_bottom [expr {$bus(VCM) - 0.6}]

proc adder_column {name dummy} {
    global unit_w unit_tail_w unit_re_l re_end y_tail x_tail y_input bus
    load $name -force
    set re [res 0.35 $unit_re_l]
    set tail [nfet $unit_tail_w 1 1 bottom]
    set input [nfet $unit_w 0.5 2 bottom]
    place $re 0 0
    foreach s {1 -1} {
        set orient [expr {$s > 0 ? "" : "v"}]
        place $tail $x_tail [expr {$s * $y_tail}] $orient
        place $input 0 [expr {$s * $y_input}] $orient

        # source node: R_E end, tail drain, input source
        set y_end [expr {$s * -$re_end}]
        set y_tail_via [expr {$s * ($y_tail + 0.3)}]
        set y_input_via [expr {$s * ($y_input + 0.95)}]
        if {$dummy} {via via1 0 $y_end}
        via via1 0 $y_tail_via
        via via1 0 $y_input_via
        vwire metal2 0 [expr {$s * -13.8}] $y_input_via 0.3

        # tail source to VSS, with the guard ring tied beside it
        set y_vss [expr {$s * $bus(VSS)}]
        stack [expr {$x_tail - 0.645}] $y_vss metal3
        via mcon [expr {$x_tail - 1.215}] $y_vss
        stack [expr {$x_tail - 1.215}] $y_vss metal3
        hwire metal3 -1.85 1.85 $y_vss 0.5

        # input drains joined above the source strip
        set y1 [expr {$s * ($y_input + 1.33)}]
        set y2 [expr {$s * ($y_input + 1.72)}]
        set y3 [expr {$s * ($y_input + 1.47)}]
        rect metal1 -0.905 $y1 -0.675 $y2
        rect metal1 0.675 $y1 0.905 $y2
        rect metal1 -0.905 $y3 0.905 $y2

        # input gates joined
        rect metal1 -0.625 [expr {$s * ($y_input - 1.41)}] 0.625 [expr {$s * ($y_input - 1.18)}]
        set y_gate [expr {$s * ($y_input - 1.40)}]
        via via1 0 $y_gate

        if {$dummy} {
            # every terminal to VSS: the devices are shorted and dropped by LVS
            rect metal1 -0.905 [expr {$s * ($y_input - 1.41)}] 0.905 [expr {$s * ($y_input + 1.72)}]
            rect metal1 [expr {$x_tail - 0.76}] [expr {$s * ($y_tail - 1.27)}] [expr {$x_tail + 0.76}] [expr {$s * ($y_tail + 1.19)}]
        } else {
            # tail gate to VBN
            set y_vbn [expr {$s * $bus(VBN)}]
            stack $x_tail $y_vbn metal3
        }
    }
    save $name
}

# ADDER
# Columns from x = 0 rightwards, dummies at both ends. The buses run left
# to the channel, and the outputs and R_L loads sit at the right end.

set channel_gap 16.2
set makeup_share 0.6      ;# make-up bus length joined to each diagonal pair
set diagonal_pattern {A B B A A B B A A B B A A B B A A B B A A B B A A B B A A B B A A B}

proc axis_pattern {} {
    global diagonal_pattern
    set count(A) 0
    set count(B) 0
    set result {}
    foreach group $diagonal_pattern {
        set n $count($group)
        incr count($group)
        if {$n % 4 == 0} {lappend result C$group} else {lappend result $group}
    }
    return $result
}

proc adder {name pattern} {
    global pitch bus channel_gap rl_l column_bottom re_end
    if {[cellname list exists adder_unit] eq "0"} {
        adder_column adder_unit 0
        adder_column adder_dummy 1
    }
    load $name -force
    set count [llength $pattern]
    set slots [axis_pattern]
    set has_vcm [expr {[lsearch $pattern C*] >= 0}]
    set last [expr {($count + 1) * $pitch}]
    place adder_dummy 0 0
    place adder_dummy $last 0

    # units, the side of the lower half alternating from column to column
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {($c + 1) * $pitch}]
        place adder_unit $x 0
        set group [lindex $pattern $c]
        switch $group {
            A {set gates {AP AN}}
            B {set gates {BP BN}}
            default {set gates {VCM VCM}}
        }
        set first [expr {$c % 2}]
        set source [string tolower s[lindex [expr {$has_vcm ? $slots : $pattern}] $c]]
        foreach s {1 -1} {
            via via1 $x [expr {-$s * $re_end}]
        }
        foreach s {1 -1} side [list $first [expr {1 - $first}]] {
            via via2 $x [expr {$s * $bus($source[expr {$side + 1}])}]
            set gate [lindex $gates $side]
            set drain [lindex {OUTN OUTP} $side]
            vwire metal2 $x [expr {$s * ($::y_input - 1.40)}] [expr {$s * $bus($gate)}] 0.3
            via via2 $x [expr {$s * $bus($gate)}]
            stack [expr {$x + 0.79}] [expr {$s * $bus($drain)}] metal3
        }
    }

    # Tail nodes of a pair cross between the halves on metal4 at the array
    # ends, A on the left and B on the right. The tail bus capacitance over
    # R_E lifts the gain at 2f, so it must be about equal per unit in both
    # adders: the diagonal pair of 17 units gets its own bus plus part of a
    # make-up bus. On the extracted core, no extra bus left Q 0.39 to 0.57 dB
    # above I over the corners, a whole one put I 0.46 dB above Q at tt, and
    # 5/12 of one left Q 0.15 dB above I at tt.
    foreach group {a b} {
        set nets [list s${group}1 s${group}2 sc${group}1 sc${group}2]
        set k -1
        foreach net $nets {
            incr k
            if {$group eq "a"} {
                set x [expr {-2.2 + 0.9 * $k}]
                set x_jumper($net,from) [expr {$x - 0.25}]
                set x_jumper($net,to) [expr {$last - $pitch + 0.3}]
            } else {
                set x [expr {$last + 0.9 - 0.9 * $k}]
                set x_jumper($net,from) [expr {$pitch - 0.3}]
                set x_jumper($net,to) [expr {$x + 0.25}]
            }
            vwire metal4 $x $bus($net) [expr {-$bus($net)}] 0.5
            via via3 $x $bus($net)
            via via3 $x [expr {-$bus($net)}]
            set x_line($net) $x
        }
        if {!$has_vcm} {
            foreach side {1 2} y {-1.0 1.0} {
                set x1 $x_line(s$group$side)
                set x2 $x_line(sc$group$side)
                hwire metal3 [expr {min($x1, $x2) - 0.25}] [expr {max($x1, $x2) + 0.25}] $y 0.5
                via via3 $x1 $y
                via via3 $x2 $y
            }
        }
    }

    # buses, to the channel on the left
    set x_left [expr {-$channel_gap}]
    set x_right [expr {$last + 1.85}]
    foreach s {1 -1} {
        foreach net {sa1 sa2 sb1 sb2 sca1 sca2 scb1 scb2} {
            set from $x_jumper($net,from)
            set to $x_jumper($net,to)
            if {!$has_vcm && [string match sc* $net]} {
                set part [expr {$::makeup_share * ($to - $from)}]
                if {[string match sca* $net]} {
                    set to [expr {$from + $part}]
                } else {
                    set from [expr {$to - $part}]
                }
            }
            hwire metal3 $from $to [expr {$s * $bus($net)}] 0.5
        }
        foreach net {AP AN BP BN VCM} {
            hwire metal3 $x_left [expr {$last - $pitch + 0.3}] [expr {$s * $bus($net)}] 0.5
        }
        foreach net {VBN VSS} {
            hwire metal3 $x_left $x_right [expr {$s * $bus($net)}] 0.5
        }
    }

    # outputs: one upright metal4 line each, then R_L with a dummy on each side
    set x_outn [expr {$last + 3.0}]
    set x_outp [expr {$last + 4.4}]
    set top [expr {-$column_bottom}]
    foreach net {OUTN OUTP} x [list $x_outn $x_outp] {
        vwire metal4 $x [expr {-$top}] $top 0.8
        foreach s {1 -1} {
            hwire metal3 [expr {$pitch - 0.5}] [expr {$x + 0.25}] [expr {$s * $bus($net)}] 0.5
            via via3 $x [expr {$s * $bus($net)}]
        }
    }
    set rl [res 5.73 $rl_l]
    set end [res_end $rl_l]
    set x_rl [expr {$x_outp + 5.0}]
    set spacing 7.6
    set x_vdd [expr {$x_rl + 3 * $spacing + 4.5}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x_rl + $k * $spacing}]
        place $rl $x 0
        switch $k {
            1 {
                stack [expr {$x - 1.5}] [expr {-$end}] metal2
                hwire metal2 [expr {$x_outn - 0.2}] [expr {$x - 1.3}] [expr {-$end}] 0.5
                via via2 $x_outn [expr {-$end}]
                via via3 $x_outn [expr {-$end}]
                stack [expr {$x + 1.5}] $end metal3
                hwire metal3 [expr {$x + 1.3}] [expr {$x_vdd + 0.2}] $end 0.5
            }
            2 {
                stack [expr {$x - 1.5}] [expr {-$end + 0.8}] metal3
                hwire metal3 [expr {$x_outp - 0.2}] [expr {$x - 1.3}] [expr {-$end + 0.8}] 0.5
                via via3 $x_outp [expr {-$end + 0.8}]
                stack [expr {$x + 1.5}] [expr {$end - 0.8}] metal2
                hwire metal2 [expr {$x + 1.3}] [expr {$x_vdd + 0.2}] [expr {$end - 0.8}] 0.5
                via via2 $x_vdd [expr {$end - 0.8}]
            }
            default {
                foreach s {1 -1} {
                    vwire metal1 $x [expr {-$s * $end}] [expr {$s * $bus(VSS)}] 0.4
                    stack $x [expr {$s * $bus(VSS)}] metal3
                    hwire metal3 [expr {$x_right - 0.2}] [expr {$x + 0.25}] [expr {$s * $bus(VSS)}] 0.5
                }
            }
        }
    }
    vwire metal4 $x_vdd [expr {-$top}] $top 0.8
    via via3 $x_vdd $end
    via via3 $x_vdd [expr {$end - 0.8}]
    global adder_x_outn adder_x_outp adder_x_vdd adder_top
    set adder_x_outn $x_outn
    set adder_x_outp $x_outp
    set adder_x_vdd $x_vdd
    set adder_top $top
    save $name
}

# MULTIPLIER UNITS
# Gate contacts below, even strips joined above in metal1, odd strips joined
# in metal2 at their bus height. nets: even odd gate, or "dummy".

proc mos_unit {def w l nf x y nets rowbus} {
    place $def $x $y
    set fw [expr {double($w) / $nf}]
    set bottom [expr {$y - $fw / 2.0 + 0.155}]
    set top [expr {$y + $fw / 2.0 + 0.155}]
    set pad [expr {($l - 0.04) / 2.0}]
    set first [expr {$x + [finger_x $l $nf 0] - $pad}]
    set last [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $pad}]
    rect metal1 $first [expr {$bottom - 0.39}] $last [expr {$bottom - 0.16}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + [strip_x $l $nf $k]}]
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
    }
    set x_even [expr {$x + [strip_x $l $nf 0]}]
    set x_even_last [expr {$x + [strip_x $l $nf [expr {2 * ($nf / 2)}]]}]
    rect metal1 [expr {$x_even - 0.115}] [expr {$top + 0.14}] [expr {$x_even_last + 0.115}] [expr {$top + 0.39}]

    if {$nets eq "dummy"} {
        rect metal1 [expr {$x_even - 0.115}] [expr {$bottom - 0.39}] [expr {$x + [strip_x $l $nf $nf] + 0.115}] [expr {$top + 0.39}]
        set nets {VSS {} {}}
    }
    lassign $nets even odd gate
    set y_via [expr {$top + 0.265}]
    via via1 $x_even $y_via
    vwire metal2 $x_even $y_via [dict get $rowbus $even] 0.3
    via via2 $x_even [dict get $rowbus $even]
    if {$odd ne ""} {
        set y_odd [dict get $rowbus $odd]
        for {set k 1} {$k <= $nf} {incr k 2} {
            via via1 [expr {$x + [strip_x $l $nf $k]}] $y_odd
        }
        hwire metal2 [expr {$x + [strip_x $l $nf 1]}] [expr {$x + [strip_x $l $nf [expr {$nf - ($nf % 2 == 0)}]]}] $y_odd 0.38
        via via2 [expr {$x + [strip_x $l $nf 1]}] $y_odd
    }
    if {$gate ne ""} {
        set x_gate [expr {$x + [finger_x $l $nf [expr {$nf / 2}]]}]
        set y_gate [expr {$bottom - 0.35}]
        via via1 $x_gate $y_gate
        vwire metal2 $x_gate $y_gate [dict get $rowbus $gate] 0.3
        via via2 $x_gate [dict get $rowbus $gate]
    }
}

# bus heights of a row of units centred at y: even above, odd across, gates below
proc row_buses {y fw even odd gate} {
    set result {}
    set ring [expr {$fw / 2.0 + 0.715}]
    foreach net $even k {0 1 2} {
        if {$net ne ""} {dict set result $net [expr {$y + $ring + 0.75 + 0.9 * $k}]}
    }
    foreach net $odd dy {-0.9 0.9} {dict set result $net [expr {$y + $dy}]}
    foreach net $gate k {0 1} {
        if {$net ne ""} {dict set result $net [expr {$y - $ring - 0.75 - 0.9 * $k}]}
    }
    return $result
}

proc row_unit_half {w l nf} {
    expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.51}
}

# MULTIPLIER
# Port capacitors along the bottom, then the tail row, the lower pair and the
# quad, with the R_M pair on top. Rows are centred at x_mid.

set x_mid 85.0
set cap_y 0.0
set cap_x {26.5 65.5 104.5 143.5}
set y_tailrow 28.0
set y_lower 40.5
set y_quad 52.0

proc multiplier {name} {
    global tail_w tail_l tail_nf rm_w rm_l re_w re_l quad_w port_r_l cap_unit
    global x_mid cap_y cap_x y_tailrow y_lower y_quad channel_gap adder_x_vdd mult
    load $name -force
    set x_left [expr {-$channel_gap}]

    # TAIL ROW
    set tail [nfet $tail_w $tail_l $tail_nf bottom]
    set tail_fw [expr {double($tail_w) / $tail_nf}]
    set tail_half [row_unit_half $tail_w $tail_l $tail_nf]
    set re_half [expr {$re_w / 2.0 + 0.65}]
    set dx [expr {$tail_half + $re_half + 0.4}]
    set bus_t [row_buses $y_tailrow $tail_fw {VSS} {sl1 sl2} {VBM}]
    mos_unit $tail $tail_w $tail_l $tail_nf [expr {$x_mid - $dx}] $y_tailrow {VSS sl1 VBM} $bus_t
    mos_unit $tail $tail_w $tail_l $tail_nf [expr {$x_mid + $dx}] $y_tailrow {VSS sl2 VBM} $bus_t
    if {$re_l > 0} {
        place [res $re_w $re_l] $x_mid $y_tailrow
        set end [res_end $re_l]
        foreach net {sl1 sl2} s {-1 1} {
            set x [expr {$x_mid + 1.5 * $s}]
            via via1 $x [expr {$y_tailrow + $s * $end}]
            vwire metal2 $x [expr {$y_tailrow + $s * $end}] [dict get $bus_t $net] 0.3
            via via2 $x [dict get $bus_t $net]
        }
    } else {
        vwire metal2 $x_mid [dict get $bus_t sl1] [dict get $bus_t sl2] 0.4
        via via2 $x_mid [dict get $bus_t sl1]
        via via2 $x_mid [dict get $bus_t sl2]
    }
    set tail_span [expr {$dx + $tail_half}]

    # LOWER PAIR AND QUAD
    # each device as two units of nf 5, common-centroid, dummies at the ends
    set unit [nfet [expr {$quad_w / 2.0}] 0.5 5 bottom]
    set unit_w [expr {$quad_w / 2.0}]
    set unit_pitch [expr {2 * [row_unit_half $unit_w 0.5 5] + 0.4}]
    set bus_l [row_buses $y_lower 5.0 {sl1 sl2 VSS} {dq1 dq2} {lgp lgn}]
    set bus_q [row_buses $y_quad 5.0 {dq1 dq2 VSS} {OUTP OUTN} {ugp ugn}]
    set lower {dummy {sl1 dq1 lgp} {sl2 dq2 lgn} {sl2 dq2 lgn} {sl1 dq1 lgp} dummy}
    set quad {dummy {dq1 OUTP ugp} {dq1 OUTN ugn} {dq2 OUTP ugn} {dq2 OUTN ugp}
              {dq2 OUTN ugp} {dq2 OUTP ugn} {dq1 OUTN ugn} {dq1 OUTP ugp} dummy}
    foreach row [list $lower $quad] y [list $y_lower $y_quad] buses [list $bus_l $bus_q] {
        set n [llength $row]
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {$x_mid + ($k - ($n - 1) / 2.0) * $unit_pitch}]
            mos_unit $unit $unit_w 0.5 5 $x $y [lindex $row $k] $buses
        }
    }
    set quad_span [expr {5 * $unit_pitch}]

    # ROW BUSES AND JUMPERS
    # sl and dq cross between rows on metal4 just outside the row they leave
    set jumper(sl1) [expr {$x_mid - 19.0}]
    set jumper(sl2) [expr {$x_mid + 19.0}]
    set jumper(dq1) [expr {$x_mid - 21.0}]
    set jumper(dq2) [expr {$x_mid + 21.0}]
    set x_gate_end 183.0
    set x_out(OUTP) 186.0
    set x_out(OUTN) 187.4
    set spans {}
    foreach {buses net from to} [list \
            $bus_t VSS $x_left [expr {$x_mid + $tail_span}] \
            $bus_t VBM $x_left [expr {$x_mid + $tail_span}] \
            $bus_t sl1 $jumper(sl1) $x_mid \
            $bus_t sl2 $x_mid $jumper(sl2) \
            $bus_l sl1 $jumper(sl1) [expr {$x_mid + 8.7}] \
            $bus_l sl2 [expr {$x_mid - 8.7}] $jumper(sl2) \
            $bus_l VSS $x_left [expr {$x_mid + 15}] \
            $bus_l dq1 $jumper(dq1) [expr {$x_mid + 8.7}] \
            $bus_l dq2 [expr {$x_mid - 8.7}] $jumper(dq2) \
            $bus_l lgp 15.0 $x_gate_end \
            $bus_l lgn 15.0 $x_gate_end \
            $bus_q dq1 [expr {$x_mid - $quad_span}] [expr {$x_mid + $quad_span}] \
            $bus_q dq2 [expr {$x_mid - $quad_span}] [expr {$x_mid + $quad_span}] \
            $bus_q VSS $x_left [expr {$x_mid + $quad_span + 3}] \
            $bus_q OUTP [expr {$x_mid - $quad_span}] [expr {$x_out(OUTP) + 0.25}] \
            $bus_q OUTN [expr {$x_mid - $quad_span}] [expr {$x_out(OUTN) + 0.25}] \
            $bus_q ugp 15.0 $x_gate_end \
            $bus_q ugn 15.0 $x_gate_end] {
        hwire metal3 $from $to [dict get $buses $net] 0.5
    }
    foreach net {sl1 sl2} {
        vwire metal4 $jumper($net) [dict get $bus_t $net] [dict get $bus_l $net] 0.8
        via via3 $jumper($net) [dict get $bus_t $net]
        via via3 $jumper($net) [dict get $bus_l $net]
    }
    foreach net {dq1 dq2} {
        vwire metal4 $jumper($net) [dict get $bus_l $net] [dict get $bus_q $net] 0.8
        via via3 $jumper($net) [dict get $bus_l $net]
        via via3 $jumper($net) [dict get $bus_q $net]
    }

    # R_M LOADS, a dummy on each side
    set rm [res $rm_w $rm_l]
    set end [res_end $rm_l]
    set y_rm [expr {[dict get $bus_q VSS] + 1.0 + $rm_l / 2.0 + 2.73}]
    set top [expr {$y_rm + $end + 3.0}]
    foreach k {0 1 2 3} net {dummy OUTP OUTN dummy} {
        set x [expr {$x_mid + ($k - 1.5) * 7.6}]
        place $rm $x $y_rm
        if {$net eq "dummy"} {
            vwire metal1 $x [expr {$y_rm + $end}] [dict get $bus_q VSS] 0.4
            stack $x [dict get $bus_q VSS] metal3
            continue
        }
        stack [expr {$x - 1.5}] [expr {$y_rm - $end}] metal4
        vwire metal4 [expr {$x - 1.5}] [expr {$y_rm - $end}] [dict get $bus_q $net] 0.8
        via via3 [expr {$x - 1.5}] [dict get $bus_q $net]
        stack [expr {$x + 1.5}] [expr {$y_rm + $end}] metal3
    }
    hwire metal3 [expr {$x_mid - 3.8 + 1.25}] [expr {$adder_x_vdd + 0.25}] [expr {$y_rm + $end}] 0.5
    via via3 $adder_x_vdd [expr {$y_rm + $end}]

    # PORT CAPACITORS
    # bottom plates reached from below through metal4, top plates straight up to the gate buses
    set cap [device sky130_fd_pr__cap_mim_m3_1 w $cap_unit l $cap_unit nx 2 ny 2]
    set incoming {LOP 169.6 LON 168.2 UPP 133.9 UPN 132.5}
    set y_wire {LOP -20.5 LON -21.5 UPP -22.5 UPN -23.5}
    foreach x $cap_x port {LOP UPP UPN LON} gate {lgp ugp ugn lgn} {
        place $cap $x $cap_y
        set x_top [expr {$x - 10.26}]
        set x_bottom [expr {$x + 12.0}]
        foreach s {1 -1} x_from [list $x_top [expr {$x - 0.86}]] x_to [list [expr {$x + 8.8}] [expr {$x + 18.2}]] {
            foreach x_stub [list $x_from $x_to] {
                vwire metal4 $x_stub [expr {$cap_y + $s * 17.0}] [expr {$cap_y + $s * 18.75}] 0.52
            }
            hwire metal4 [expr {$x_from - 0.26}] [expr {$x_to + 0.26}] [expr {$cap_y + $s * 18.5}] 0.5
        }
        set buses [expr {[string index $gate 0] eq "l" ? $bus_l : $bus_q}]
        vwire metal4 $x_top [expr {$cap_y + 17.0}] [dict get $buses $gate] 0.52
        via via3 $x_top [dict get $buses $gate]
        set y [dict get $y_wire $port]
        vwire metal4 $x_bottom [expr {$cap_y - 18.5}] $y 0.8
        via via3 $x_bottom $y
        set x_in [dict get $incoming $port]
        hwire metal3 [expr {$x_bottom - 0.25}] [expr {$x_in + 0.25}] $y 0.5
        via via3 $x_in $y
        vwire metal4 $x_in -27.0 $y 0.8
    }

    # PORT BIAS RESISTORS
    set rb [res 0.35 $port_r_l]
    set end [res_end $port_r_l]
    set y_rb [expr {$port_r_l / 2.0 + 2.73 - 18.5}]
    set y_bias {VB_LOWER -25.0 VB_UPPER -26.0}
    foreach k {0 1 2 3} gate {lgp lgn ugp ugn} bias {VB_LOWER VB_LOWER VB_UPPER VB_UPPER} {
        set x [expr {174.0 + 2.5 * $k}]
        place $rb $x $y_rb
        set buses [expr {[string index $gate 0] eq "l" ? $bus_l : $bus_q}]
        via via1 $x [expr {$y_rb + $end}]
        vwire metal2 $x [expr {$y_rb + $end}] [dict get $buses $gate] 0.3
        via via2 $x [dict get $buses $gate]
        via via1 $x [expr {$y_rb - $end}]
        vwire metal2 $x [expr {$y_rb - $end}] [dict get $y_bias $bias] 0.3
        via via2 $x [dict get $y_bias $bias]
    }
    foreach net {VB_LOWER VB_UPPER} {
        hwire metal3 $x_left 182.0 [dict get $y_bias $net] 0.5
    }

    # OUTPUTS AND SUPPLY
    foreach net {OUTP OUTN} {
        set y [dict get $bus_q $net]
        via via3 $x_out($net) $y
        vwire metal4 $x_out($net) $y [expr {$top + 2.0}] 0.8
    }
    vwire metal4 $adder_x_vdd -27.0 [expr {$top + 2.0}] 0.8

    # positions the top level needs
    set mult(bus_t) $bus_t
    set mult(bus_l) $bus_l
    set mult(bus_q) $bus_q
    set mult(top) [expr {$top + 2.0}]
    set mult(bottom) -27.0
    set mult(bias) $y_bias
    set mult(x_out) [list $x_out(OUTP) $x_out(OUTN)]
    save $name
}

# SIGNAL PATH
# Lower-port adder, upper-port adder and multiplier stacked. The lower
# adder's outputs step outside the upper one before they rise.

set y_upper 76.0

proc signal_path {name lower upper multiplier} {
    global y_upper adder_x_outn adder_x_outp adder_x_vdd adder_top mult y_mult
    load $name -force
    place $lower 0 0
    place $upper 0 $y_upper
    set y_mult [expr {$y_upper + $adder_top + 1.0 - $mult(bottom)}]
    place $multiplier 0 $y_mult

    set gap_bottom $adder_top
    set gap_top [expr {$y_upper - $adder_top}]
    foreach x_from [list $adder_x_outn $adder_x_outp] x_to [list [expr {$adder_x_vdd + 2.0}] [expr {$adder_x_vdd + 3.4}]] y {37.6 38.5} {
        vwire metal4 $x_from [expr {$gap_bottom - 0.5}] [expr {$y + 0.25}] 0.8
        via via3 $x_from $y
        hwire metal3 $x_from $x_to $y 0.5
        via via3 $x_to $y
        vwire metal4 $x_to [expr {$y - 0.25}] [expr {$y_mult + $mult(bottom) + 0.5}] 0.8
    }
    foreach x [list $adder_x_outn $adder_x_outp] {
        vwire metal4 $x [expr {$y_upper + $adder_top - 0.5}] [expr {$y_mult + $mult(bottom) + 0.5}] 0.8
    }
    vwire metal4 $adder_x_vdd [expr {$gap_bottom - 0.5}] [expr {$gap_top + 0.5}] 0.8
    vwire metal4 $adder_x_vdd [expr {$y_upper + $adder_top - 0.5}] [expr {$y_mult + $mult(bottom) + 0.5}] 0.8
    save $name
}

# TOP LEVEL
# The Q path on the right, the I path as its mirror image on the left, with
# the input and bias channel between them. Each side has its own copy of
# every channel line, joined below the adders.

set channel {P0 P90 P180 P270 VCM VBN VSS VBM VB_LOWER VB_UPPER}
set x_path 16.6

# adder buses onto the channel: bus net -> channel line
# The diagonal adders' VCM bus has no gate on it and is tied to VCM only to
# load their inputs as the axis adders' bus does.
set inputs(A45) {AP P0 AN P180 BP P90 BN P270 VCM VCM VBN VBN VSS VSS}
set inputs(A135) {AP P90 AN P270 BP P180 BN P0 VCM VCM VBN VBN VSS VSS}
set inputs(A0) {AP P0 AN P180 BP P0 BN P180 VCM VCM VBN VBN VSS VSS}
set inputs(A90) {AP P90 AN P270 BP P90 BN P270 VCM VCM VBN VBN VSS VSS}

proc line_x {side net} {
    global channel x_path
    set x [expr {$x_path - 3.2 - 1.4 * [lsearch $channel $net]}]
    expr {$side eq "I" ? -$x : $x}
}

proc tap {side net y} {
    via via3 [line_x $side $net] $y
}

adder adder_diagonal $diagonal_pattern
adder adder_axis [axis_pattern]
multiplier multiplier
signal_path path_i adder_diagonal adder_diagonal multiplier
signal_path path_q adder_axis adder_axis multiplier

load doubler_core -force
place path_q $x_path 0
place path_i [expr {-$x_path}] 0 h

foreach side {I I Q Q} adder {A45 A135 A0 A90} y0 [list 0 $y_upper 0 $y_upper] {
    foreach {net line} $inputs($adder) {
        foreach s {1 -1} {
            tap $side $line [expr {$y0 + $s * $bus($net)}]
        }
    }
}
foreach side {I Q} {
    foreach key {bus_t bus_l bus_q} {
        dict for {net y} $mult($key) {
            if {$net in {VSS VBM}} {tap $side $net [expr {$y_mult + $y}]}
        }
    }
    dict for {net y} $mult(bias) {
        tap $side $net [expr {$y_mult + $y}]
    }
}

# channel lines and the straps that join both sides
set y_channel_top [expr {$y_mult + [dict get $mult(bus_q) VSS] + 1.0}]
foreach net $channel {
    set k [lsearch $channel $net]
    set y [expr {-$adder_top - 1.2 - 0.9 * $k}]
    foreach side {I Q} {
        vwire metal4 [line_x $side $net] [expr {$y - 0.4}] $y_channel_top 0.8
        tap $side $net $y
    }
    hwire metal3 [line_x I $net] [line_x Q $net] $y 0.5
}

# supply strap over the multipliers
set y_vdd [expr {$y_mult + $mult(top) + 1.0}]
foreach side {-1 1} {
    set x [expr {$side * ($x_path + $adder_x_vdd)}]
    vwire metal4 $x [expr {$y_mult + $mult(top) - 0.5}] [expr {$y_vdd + 0.25}] 0.8
    via via3 $x $y_vdd
}
hwire metal3 [expr {-$x_path - $adder_x_vdd}] [expr {$x_path + $adder_x_vdd}] $y_vdd 0.5

# PORTS
proc pin {net number x y layer} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $net FreeSans 0.2u 0 0 0 c $layer
    port make $number
}

set y_pin [expr {-$adder_top - 0.6}]
set number 0
foreach net {P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM VB_LOWER VB_UPPER VDD VSS} {
    incr number
    switch -glob $net {
        MI* - MQ* {
            set side [string index $net 1]
            set x [lindex $mult(x_out) [expr {[string index $net 2] eq "N"}]]
            set x [expr {($side eq "I" ? -1 : 1) * ($x_path + $x)}]
            pin $net $number $x [expr {$y_mult + $mult(top) - 0.3}] metal4
        }
        VDD {pin $net $number 0 $y_vdd metal3}
        default {pin $net $number [line_x Q $net] $y_pin metal4}
    }
}

save doubler_core
gds write $root/build/gds/doubler_core.gds
quit -noprompt
