set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout phase_shifter
load phase_shifter -force

# DEVICE ROWS
# Every small device is one generated unit with its own guard ring. Gate
# contacts face the gate buses below. Even strips join in metal1 beyond their
# far end and drop in metal2 to their bus above, odd strips reach metal3
# lines that run across the row at the heights in rows. nets: even odd gate,
# or "dummy". side -1 gives the mirror image. A pfet's strips sit 0.025 further
# from its gate contacts than an nfet's.

proc unit {def l nf fw x y nets buses rows {side 1} {kind n}} {
    place $def $x $y
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    set gap [expr {$kind eq "p" ? 0.045 : 0.0}]
    set top [expr {$y + $fw / 2.0 + $offset}]
    set bottom [expr {$y - $fw / 2.0 + $offset}]
    set ring [expr {$y + $fw / 2.0 + 0.63 + $offset - 0.155}]
    set pad [expr {($l - 0.04) / 2.0}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x + $side * [strip_x $l $nf $k]}]}
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [expr {$x + $side * [finger_x $l $nf $k]}]}
    set evens {}
    set odds {}
    foreach xs $strips k [lsearch -all $strips *] {
        if {$k % 2} {lappend odds $xs} else {lappend evens $xs}
    }
    set even_bounds [lsort -real $evens]
    set gate_bounds [lsort -real $gates]

    rect metal1 [expr {[lindex $gate_bounds 0] - $pad}] [expr {$bottom - 0.39 - $gap}] \
        [expr {[lindex $gate_bounds end] + $pad}] [expr {$bottom - 0.16 - $gap}]
    foreach xs $evens {
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
    }
    rect metal1 [expr {[lindex $even_bounds 0] - 0.115}] [expr {$top + 0.14}] \
        [expr {[lindex $even_bounds end] + 0.115}] [expr {$top + 0.39}]

    if {$nets eq "dummy"} {
        set all [lsort -real $strips]
        rect metal1 [expr {[lindex $all 0] - 0.115}] [expr {$bottom - 0.39}] \
            [expr {[lindex $all end] + 0.115}] [expr {$top + 0.39}]
        set nets {VSS {} {}}
        set rows {}
    }
    lassign $nets even odd gate
    if {$even eq "VSS" || $even eq "VDD"} {
        foreach xs $evens {via mcon $xs $ring}
    }

    # even strips: one drop, or one on every strip for a wide device
    set y_via [expr {$top + 0.265}]
    set drops [expr {$nf > 4 ? $evens : [list [lindex $evens 0]]}]
    foreach xs $drops {
        via via1 $xs $y_via
        vwire metal2 $xs $y_via [dict get $buses $even] 0.3
        via via2 $xs [dict get $buses $even]
    }

    if {$odd ne ""} {
        set odd_bounds [lsort -real $odds]
        foreach y_row $rows {
            foreach xo $odds {via via1 $xo $y_row; via via2 $xo $y_row}
            hwire metal2 [lindex $odd_bounds 0] [lindex $odd_bounds end] $y_row 0.38
            hwire metal3 [expr {[lindex $odd_bounds 0] - 0.25}] [expr {[lindex $odd_bounds end] + 0.25}] $y_row 0.5
        }
    }

    if {$gate ne ""} {
        set y_gate [expr {$bottom - 0.35 - $gap}]
        set taps [expr {$nf > 4 ? $gates : [list [lindex $gates [expr {$nf / 2}]]]}]
        foreach xg $taps {
            via via1 $xg $y_gate
            vwire metal2 $xg $y_gate [dict get $buses $gate] 0.3
            via via2 $xg [dict get $buses $gate]
        }
    }
}

# Wide cascode at L = 0.15: the generator alternates its gate contacts between
# the two ends, so both ends get a bar, joined in metal2 at the sides and
# carried up to the gate bus. Drain and source meet metal3 lines across the
# device at alternate heights, drain rows first from the bottom.
proc cascode {def nf fw x y drain source gate y_gate rows} {
    set pitch 0.48
    place $def $x $y
    set half [expr {$nf * $pitch / 2.0}]
    set x_side [expr {$half + 0.6}]
    foreach s {-1 1} {
        rect metal1 [expr {$x - $x_side - 0.19}] [expr {$y + $s * ($fw / 2.0 + 0.16)}] \
            [expr {$x + $x_side + 0.19}] [expr {$y + $s * ($fw / 2.0 + 0.39)}]
    }
    foreach s {-1 1} {
        set xv [expr {$x + $s * $x_side}]
        via via1 $xv [expr {$y - $fw / 2.0 - 0.275}]
        via via1 $xv [expr {$y + $fw / 2.0 + 0.275}]
        vwire metal2 $xv [expr {$y - $fw / 2.0 - 0.275}] $y_gate 0.3
        via via2 $xv $y_gate
    }
    set k 0
    foreach y_row $rows {
        set net [expr {$k % 2 ? $source : $drain}]
        set first [expr {$k % 2}]
        for {set strip $first} {$strip <= $nf} {incr strip 2} {
            set xs [expr {$x + ($strip - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$xs - 0.13}] [expr {$y_row - 0.16}] [expr {$xs + 0.13}] [expr {$y_row + 0.16}]
            square via1 $xs $y_row 0.26
            via via2 $xs $y_row
        }
        hwire metal2 [expr {$x - $half - 0.19}] [expr {$x + $half + 0.19}] $y_row 0.38
        hwire metal3 [expr {$x - $half - 0.25}] [expr {$x + $half + 0.25}] $y_row 0.5
        incr k
    }
}

# GEOMETRY
# The Q half is drawn at positive x and the I half as its mirror image. The
# inputs enter at the bottom through the coupling capacitors, the outputs
# leave at the top over the R_O row, and the bias and trim lines run up a
# channel at the centre.

set y_pin 0.0
set y_cap 15.5
set x_cap {P 26.0 N 60.0}
set y_vbs 32.3
set y_res 34.2
set x_res {P 24.0 N 62.0}
set y_main 44.5
set x_row 23.3
set y_casc 66.4
set x_stack 46.2
set y_tail 88.45
set y_ro 115.3
set y_bleed 102.9
set y_top 138.2

set main_ring [expr {8 / 2.0 + 0.715}]
# GATE BUSES
# Each half has its own pair on the two buses next to its main row and the
# other half's pair on the two beyond a VSS line, which keeps the I and Q
# inputs from coupling over the full width. The Q half's order is the mirror
# of the I half's, and the pairs change places just right of the channel.
# The P and N buses of a pair sit 1.5 um apart, which halves their coupling.
set levels {}
foreach dy {0 1.5 2.6 3.7 5.2} {lappend levels [expr {$y_main - 4.9 - $dy}]}
foreach h {I Q} own {{gip gin} {gqp gqn}} other {{gqp gqn} {gip gin}} {
    set gate_bus($h) {}
    foreach net [list {*}$own VSS {*}$other] y $levels {dict set gate_bus($h) $net $y}
}

set y_vbc [expr {$y_casc + 12.995 + 0.8}]
set y_vbm [expr {$y_vbc + 0.9}]
set y_vss_tail [expr {$y_tail + 11.8 / 2.0 + 0.715 + 0.75}]
set y_vdd_ro [expr {$y_ro - 17.3}]
set y_pb [expr {$y_vdd_ro + 1.6}]
set y_vdd_bleed [expr {$y_bleed + 3.3}]

# channel lines at the centre, bottom edge pins
set x_line {TIP -7.0 TIN -5.6 VBS -4.2 VBC -2.8 VBN -1.4 VBM 1.4 VSS 2.8 TQN 5.6 TQP 7.0}
# output lines from the main rows to the top edge, spaced for less coupling
set x_out {P 24.0 N 28.0}

# DEVICES
set main [device sky130_fd_pr__nfet_01v8_lvt w 8 l 0.18 nf 1 topc 0 botc 1]
set cross [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.25 nf 1 topc 0 botc 1]
set casc [device sky130_fd_pr__nfet_01v8 w 24 l 0.15 nf 25 topc 0 botc 1]
set tail [nfet 118 1 10 bottom]
set bleed [pfet [expr {3.4 * 12}] 0.5 12 bottom]
set bleed_ref [pfet 3.4 0.5 1 bottom]
set bleed_sink [nfet 2 1 1 bottom]
set couple [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set neutral [device sky130_fd_pr__cap_mim_m3_1 w 3.3 l 3.3]
set gate_res [res 0.35 31.6]
set load_res [res 5.73 32]

load phase_shifter

proc half {h} {
    global main cross casc tail bleed couple neutral gate_res
    global y_pin y_cap x_cap y_vbs y_res x_res y_main x_row y_casc x_stack y_tail y_bleed y_top
    global gate_bus main_ring y_vbc y_vbm y_vss_tail y_pb y_vdd_bleed x_line x_out
    set s [expr {$h eq "Q" ? 1 : -1}]
    set o [expr {$h eq "Q" ? "i" : "q"}]
    set g [string tolower $h]
    set gbus $gate_bus($h)
    set orient [expr {$s > 0 ? "" : "h"}]

    # COUPLING CAPACITORS AND GATE RETURNS
    # bottom plates on the bottom edge, top plates up to their gate bus
    foreach pol {P N} {
        set xc [expr {$s * [dict get $x_cap $pol]}]
        place $couple $xc $y_cap $orient
        set net g$g[string tolower $pol]
        set xr [expr {$xc - $s * 0.73}]
        vwire metal4 $xr [expr {$y_cap + 14.0}] [dict get $gbus $net] 0.3
        via via3 $xr [dict get $gbus $net]
        vwire metal3 $xc $y_pin [expr {$y_cap - 14.8}] 1.0

        set xm [expr {$s * [dict get $x_res $pol]}]
        place $gate_res $xm $y_res 90
        set x_vbs [expr {$xm - $s * 16.8}]
        set x_gate [expr {$xm + $s * 16.8}]
        via via1 $x_vbs $y_res
        vwire metal2 $x_vbs $y_res $y_vbs 0.3
        via via2 $x_vbs $y_vbs
        via via1 $x_gate $y_res
        vwire metal2 $x_gate $y_res [dict get $gbus $net] 0.3
        via via2 $x_gate [dict get $gbus $net]
    }

    # MAIN ROW
    # Main pair units common-centroid about the centre dummy, the cross pairs
    # as ABBA quads on either side, dummies between the groups.
    set slots [list P1 P2 P2 P1 D A B B A A D B B A B A D N1 N2 N2 N1]
    set nets [dict create \
        A [list s$g ${h}OUTN g${g}p] B [list s$g ${h}OUTP g${g}n] \
        N1 [list T${h}N ${h}OUTN g${o}p] N2 [list T${h}N ${h}OUTP g${o}n] \
        P1 [list T${h}P ${h}OUTP g${o}p] P2 [list T${h}P ${h}OUTN g${o}n]]
    set buses $gbus
    foreach net [list s$g T${h}N T${h}P VSS] k {0 1 2 3} {
        dict set buses $net [expr {$y_main + $main_ring + 0.75 + 0.9 * $k}]
    }
    set y_outp [expr {$y_main + 0.9}]
    set y_outn [expr {$y_main - 0.9}]
    set x $x_row
    foreach slot $slots {
        if {[string match {[PN]?} $slot]} {
            set def $cross; set l 0.25; set fw 5.0
        } else {
            set def $main; set l 0.18; set fw 8.0
        }
        set w_half [expr {($l + 0.58) / 2.0 + 0.51}]
        set x [expr {$x + $w_half}]
        if {$slot eq "D"} {
            unit $def $l 1 $fw [expr {$s * $x}] $y_main dummy $buses {} $s
        } else {
            set unit_nets [dict get $nets $slot]
            set y_row [expr {[string match *OUTP [lindex $unit_nets 1]] ? $y_outp : $y_outn}]
            unit $def $l 1 $fw [expr {$s * $x}] $y_main $unit_nets $buses [list $y_row] $s
        }
        set x [expr {$x + $w_half + 0.4}]
    }
    set x_end [expr {$x - 0.4}]
    foreach net [list s$g VSS] {
        hwire metal3 [expr {$s * ($x_row - 0.3)}] [expr {$s * ($x_end + 0.3)}] [dict get $buses $net] 0.5
    }
    foreach net [list T${h}N T${h}P] {
        set xl [dict get $x_line $net]
        hwire metal3 [expr {$xl - $s * 0.25}] [expr {$s * ($x_end + 0.3)}] [dict get $buses $net] 0.5
        via via3 $xl [dict get $buses $net]
    }
    foreach net {P N} y [list $y_outp $y_outn] x_n {19.5 13.0} y_n {46.9 43.4} gate {p n} {
        set xo [expr {$s * [dict get $x_out $net]}]
        hwire metal3 [expr {$s * $x_n}] [expr {$s * ($x_end + 0.3)}] $y 0.3
        via via3 $xo $y
        vwire metal4 $xo [expr {$y - 0.25}] $y_top 0.3

        # neutralization capacitor on its output line, top plate down to the gate bus
        set xn [expr {$s * $x_n}]
        place $neutral $xn $y_n $orient
        set xr [expr {$xn + $s * ($gate eq "n" ? 0.4 : -0.73)}]
        set bus [dict get $gbus g$g$gate]
        vwire metal4 $xr [expr {$y_n + 1.0}] $bus 0.3
        via via3 $xr $bus
    }

    # TAIL CASCODES
    # sources s up to the rows below in metal4, tail node t up to the tail
    set rows {}
    foreach dy {-10.5 -7.5 -4.5 -1.5 1.5 4.5 7.5 10.5} {lappend rows [expr {$y_casc + $dy}]}
    set y_tail_rows {}
    foreach dy {-3.6 0 3.6} {lappend y_tail_rows [expr {$y_tail + 0.155 + $dy}]}
    foreach d {-1 1} {
        set xd [expr {$s * ($x_stack + $d * 6.98)}]
        cascode $casc 25 24 $xd $y_casc s$g t$g VBC $y_vbc $rows
        foreach dx {-4.0 0.0 4.0} {
            set xv [expr {$xd + $dx}]
            vwire metal4 $xv [dict get $buses s$g] [lindex $rows 6] 0.5
            via via3 $xv [dict get $buses s$g]
            foreach k {0 2 4 6} {via via3 $xv [lindex $rows $k]}
        }
        foreach dx {-2.0 2.0} {
            set xv [expr {$xd + $dx}]
            vwire metal4 $xv [lindex $rows 1] [lindex $y_tail_rows end] 0.5
            foreach k {1 3 5 7} {via via3 $xv [lindex $rows $k]}
            foreach y $y_tail_rows {via via3 $xv $y}
        }
    }

    # TAIL
    set tail_buses [dict create VBM $y_vbm VSS $y_vss_tail]
    unit $tail 1 10 11.8 [expr {$s * $x_stack}] $y_tail [list VSS t$g VBM] $tail_buses $y_tail_rows $s
    foreach y $y_tail_rows {
        hwire metal3 [expr {$s * ($x_stack - 9.3)}] [expr {$s * ($x_stack + 9.3)}] $y 0.5
    }

    # BLEED
    # drains on lines that run in to the output lines, sources to VDD above
    # The N line passes over the P unit's drains, so it runs in metal4.
    set bleed_buses [dict create pb $y_pb VDD $y_vdd_bleed]
    foreach net {P N} x_b {33.0 45.55} dy {0.6 -0.6} layer {metal3 metal4} {
        set xb [expr {$s * $x_b}]
        set y_row [expr {$y_bleed + 0.18 + $dy}]
        unit $bleed 0.5 12 3.4 $xb $y_bleed [list VDD ${h}OUT$net pb] $bleed_buses [list $y_row] $s p
        set xo [expr {$s * [dict get $x_out $net]}]
        hwire $layer [expr {$xo - $s * 0.15}] $xb $y_row 0.3
        via via3 [expr {$layer eq "metal3" ? $xo : $xb}] $y_row
    }
}

half Q
half I

# CHANNEL LINES AND SHARED BUSES
set x_far 79.1
# The crossing: gip and gin step down in metal2, gqp and gqn step up and pass
# over them in metal4 above the top bus. Two metal4 steps side by side coupled
# each Q gate to its I namesake alone, so the I steps go under in metal2.
set x_cross {gqp 8.0 gip 8.9 gqp_end 9.8 gqn 10.7 gin 11.6 gqn_end 12.5}
set y_over [expr {[lindex $levels 0] + 1.6}]
foreach net {gip gin} {
    set x [dict get $x_cross $net]
    set y_i [dict get $gate_bus(I) $net]
    set y_q [dict get $gate_bus(Q) $net]
    hwire metal3 [expr {-$x_far}] [expr {$x + 0.25}] $y_i 0.3
    hwire metal3 [expr {$x - 0.25}] $x_far $y_q 0.3
    vwire metal2 $x [expr {$y_q - 0.2}] [expr {$y_i + 0.2}] 0.3
    via via2 $x $y_i
    via via2 $x $y_q
}
foreach net {gqp gqn} {
    set x1 [dict get $x_cross $net]
    set x2 [dict get $x_cross ${net}_end]
    set y_i [dict get $gate_bus(I) $net]
    set y_q [dict get $gate_bus(Q) $net]
    hwire metal3 [expr {-$x_far}] [expr {$x1 + 0.25}] $y_i 0.3
    hwire metal3 [expr {$x2 - 0.25}] $x_far $y_q 0.3
    vwire metal4 $x1 [expr {$y_i - 0.25}] [expr {$y_over + 0.25}] 0.5
    hwire metal4 [expr {$x1 - 0.25}] [expr {$x2 + 0.25}] $y_over 0.5
    vwire metal4 $x2 [expr {$y_q - 0.25}] [expr {$y_over + 0.25}] 0.5
    via via3 $x1 $y_i
    via via3 $x2 $y_q
}
hwire metal3 [expr {-$x_far}] $x_far [lindex $levels 2] 0.5
via via3 [dict get $x_line VSS] [lindex $levels 2]

# a VSS line under the gate buses screens the bottom one from the VBS returns
set y_screen [expr {([lindex $levels 4] + $y_vbs) / 2.0}]
hwire metal3 [expr {-$x_far}] $x_far $y_screen 0.3
via via3 [dict get $x_line VSS] $y_screen
hwire metal3 -45.45 45.45 $y_vbs 0.5
set x_vbc_end [expr {$x_stack + 6.98 + 6.6 + 0.3}]
hwire metal3 [expr {-$x_vbc_end}] $x_vbc_end $y_vbc 0.5
hwire metal3 [expr {-$x_stack - 6.0}] [expr {$x_stack + 6.0}] $y_vbm 0.5
hwire metal3 [expr {-$x_stack - 7.0}] [expr {$x_stack + 7.0}] $y_vss_tail 0.5
set y_vss_main [expr {$y_main + $main_ring + 0.75 + 2.7}]
hwire metal3 -24.0 24.0 $y_vss_main 0.5
foreach {net y} [list VBS $y_vbs VBC $y_vbc VBM $y_vbm VSS $y_vss_tail VBN 2.0] {
    set x [dict get $x_line $net]
    vwire metal4 $x $y_pin [expr {$y + 0.25}] 0.5
    if {$net ne "VBN"} {via via3 $x $y}
}
via via3 [dict get $x_line VSS] $y_vss_main
foreach net {TIP TIN TQN TQP} {
    vwire metal4 [dict get $x_line $net] $y_pin [expr {$y_main + $main_ring + 0.75 + 0.9 * [expr {[string index $net 2] eq "N" ? 1 : 2}] + 0.25}] 0.5
}

# BLEED REFERENCE
# XMBN sinks the reference current from VBM, XMBR is its diode
unit $bleed_sink 1 1 2.0 0 $y_tail {VSS {} VBM} [dict create VBM $y_vbm VSS $y_vss_tail] {}
set x_pb [expr {[strip_x 1 1 1]}]
set y_pb_via [expr {$y_tail + 0.155 + 0.5}]
via via1 $x_pb $y_pb_via
vwire metal2 $x_pb $y_pb_via $y_pb 0.3
via via2 $x_pb $y_pb
set x_ref 53.8
unit $bleed_ref 0.5 1 3.4 $x_ref $y_bleed {VDD {} pb} [dict create pb $y_pb VDD $y_vdd_bleed] {} 1 p
rect metal1 [expr {$x_ref - 0.23}] [expr {$y_bleed - 2.105}] [expr {$x_ref + 0.51}] [expr {$y_bleed - 1.725}]
rect metal1 [expr {$x_ref + 0.28}] [expr {$y_bleed - 1.725}] [expr {$x_ref + 0.51}] [expr {$y_bleed - 1.4}]
hwire metal3 -51.6 [expr {$x_ref + 0.3}] $y_pb 0.5
hwire metal3 -51.6 [expr {$x_ref + 0.3}] $y_vdd_bleed 0.5

# R_O LOADS
# all four side by side, I and Q alternating, a dummy at each end; VDD at the
# bottom, the outputs from the tops to lines above the row
# IOUTN and QOUTN must cross at the centre. QOUTN runs on a lower step as far
# as a metal1 jog beyond the IOUTN riser, which passes the step in metal1 under
# a VDD metal2 plate, with a VDD line between the two. The jog's metal1
# balances the riser's, so both outputs carry about the same wiring.
set end [res_end 32]
set y_lines {P 134.0 N 137.5}
set y_step 135.0
set y_screen_ro 136.2
set x_jog 8.5
foreach net {dummy IOUTP QOUTN IOUTN QOUTP dummy} k {0 1 2 3 4 5} {
    set x [expr {($k - 2.5) * 7.6}]
    place $load_res $x $y_ro
    stack $x [expr {$y_ro - 17.3}] metal3
    if {$net eq "dummy"} {
        vwire metal1 $x [expr {$y_ro - $end}] [expr {$y_ro + $end}] 0.4
        continue
    }
    set y_head [expr {$y_ro + $end}]
    set y_line [dict get $y_lines [string index $net end]]
    set side [expr {[string index $net 0] eq "Q" ? 1 : -1}]
    set xo [expr {$side * [dict get $x_out [string index $net end]]}]
    set x_start $x
    via via1 $x $y_head
    switch $net {
        QOUTN {
            vwire metal2 $x $y_head $y_step 0.3
            via via2 $x $y_step
            hwire metal3 [expr {$x - 0.25}] [expr {$x_jog + 0.25}] $y_step 0.3
            via via2 $x_jog $y_step
            via via1 $x_jog $y_step
            vwire metal1 $x_jog $y_step $y_line 0.3
            via via1 $x_jog $y_line
            set x_start $x_jog
        }
        IOUTN {
            set y_drop [expr {$y_step - 1.0}]
            vwire metal2 $x $y_head $y_drop 0.3
            via via1 $x $y_drop
            vwire metal1 $x $y_drop $y_line 0.3
            via via1 $x $y_line
            rect metal2 [expr {$x - 0.7}] [expr {$y_step - 0.55}] [expr {$x + 0.7}] [expr {$y_screen_ro + 0.25}]
            via via2 $x $y_screen_ro
        }
        default {
            vwire metal2 $x $y_head $y_line 0.3
        }
    }
    via via2 $x_start $y_line
    hwire metal3 [expr {min($x_start, $xo) - 0.25}] [expr {max($x_start, $xo) + 0.25}] $y_line 0.3
    via via3 $xo $y_line
}
hwire metal3 -19.25 19.25 $y_vdd_ro 0.5
vwire metal4 0 [expr {$y_vdd_ro - 0.25}] $y_top 0.6
via via3 0 $y_vdd_ro
hwire metal3 -4.6 4.6 $y_screen_ro 0.5
via via3 0 $y_screen_ro
via via3 0 $y_vdd_bleed

# INNER NET NAMES
foreach net {gip gin gqp gqn} {tag $net -30.0 [dict get $gate_bus(I) $net] metal3}
foreach g {i q} s {-1 1} {
    tag s$g [expr {$s * ($x_row + 1.0)}] [expr {$y_main + $main_ring + 0.75}] metal3
    tag t$g [expr {$s * ($x_stack + 9.0)}] [expr {$y_tail + 0.155}] metal3
}
tag pb -30.0 $y_pb metal3

# PORTS
set number 0
foreach net {IINP IINN QINP QINN IOUTP IOUTN QOUTP QOUTN VBN VBM VBC VBS TIP TIN TQP TQN VDD VSS} {
    incr number
    set side [expr {[string index $net 0] eq "Q" ? 1 : -1}]
    switch -glob $net {
        ?IN? {
            set x [expr {$side * [dict get $x_cap [string index $net end]]}]
            pin $net $number $x [expr {$y_pin + 0.3}] metal3
        }
        ?OUT? {
            set x [expr {$side * [dict get $x_out [string index $net end]]}]
            pin $net $number $x [expr {$y_top - 0.3}] metal4
        }
        VDD {pin $net $number 0 [expr {$y_top - 0.3}] metal4}
        default {pin $net $number [dict get $x_line $net] [expr {$y_pin + 0.3}] metal4}
    }
}

finish_layout phase_shifter
