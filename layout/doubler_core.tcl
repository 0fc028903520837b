set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout doubler_core

# MULTIPLIER SIZES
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

# ADDER
# Every device row is one generated device whose fingers are wired one by
# one. Input rows put the drain on the even strips and a unit's source on
# the odd strip between its two fingers; tail rows put VSS on the even
# strips. Rows of a side alternate A and B units (C: make-up units of the
# axis adder) in palindromes, so every group is centred in its row.

set rows(adder_diagonal) {
    {A B B A A B B A A A B B A A B B A}
    {B A A B B A A B B B A A B B A A B}
}
set rows(adder_axis) {
    {CA B B A A CB B A CA A B CB A A B B CA}
    {CB A A B B CA A B CB B A CA B B A A CB}
}

# input rows from the bottom: side and pattern row, so both sides share a centroid
set input_rows {{1 0} {2 0} {2 1} {1 1}}
set input_fingers 34
set input_fw 2.35
set tail_fingers 17
set tail_fw 2.07
set bank_count 36
set bank_pitch 0.83

set x_input 14.1
set x_bank 56.8
set x_out(OUTN) 29.3
set x_out(OUTP) 30.5
set x_vss_input 28.1
set x_vss_bank 73.3
set x_vdd 75.0
set y_input {46.2 57.8 69.4 81.0}
set y_tail {6.8 13.6 20.4 27.2}
set tail_nodes {a1 b1 b2 a2}
set y_bank 60.4
set y_rl 21.0
set y_vss -0.5
set channel_gap 16.2
set re_end [res_end $unit_re_l]

# source node jumpers between the input and bank columns
# Side 2 mirrors side 1 about a VSS line, which keeps the two sides' source
# nodes from coupling to each other.
foreach node {sa1 sca1 sb1 scb1 scb2 sb2 sca2 sa2} x {32 33 34 35 37 38 39 40} {
    set x_jumper(adder_axis,$node) $x.0
}
foreach node {sa1 sb1 sb2 sa2} x {32 33 39 40} {
    set x_jumper(adder_diagonal,$node) $x.0
}
set x_jumper_vss 36.0

# The diagonal adder has no make-up units. The tail fingers in their place
# join the main pair inside the tail row, and no make-up buses or jumpers are
# drawn, so that its source nodes carry the axis adder's wiring per unit. Its
# remaining buses keep the axis adder's heights.
set source_nodes(adder_diagonal) {sa1 sb1 sa2 sb2}
set source_nodes(adder_axis) {sa1 sb1 sca1 scb1 sa2 sb2 sca2 scb2}

# bus heights around a row: nets above the ring, then nets below it
proc bus_heights {y ring above below} {
    set result {}
    set k 0
    foreach net $above {dict set result $net [expr {$y + $ring + 0.75 + 0.9 * $k}]; incr k}
    set k 0
    foreach net $below {dict set result $net [expr {$y - $ring - 0.75 - 0.9 * $k}]; incr k}
    return $result
}

# one strip or gate contact down or up to its bus
proc drop {x y_from net buses} {
    via via1 $x $y_from
    vwire metal2 $x $y_from [dict get $buses $net] 0.3
    via via2 $x [dict get $buses $net]
}

# Strips and gates name a net each; "" leaves it unwired. Even strips are
# joined above in metal1, gates below when they all share one net.
proc finger_row {def l nf fw x y strips gates buses} {
    place $def $x $y
    set top [expr {$y + $fw / 2.0 + 0.155}]
    set bottom [expr {$y - $fw / 2.0 + 0.155}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xs [expr {$x + [strip_x $l $nf $k]}]
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
    }
    set x_first [expr {$x + [strip_x $l $nf 0] - 0.115}]
    set x_last [expr {$x + [strip_x $l $nf [expr {2 * ($nf / 2)}]] + 0.115}]
    rect metal1 $x_first [expr {$top + 0.14}] $x_last [expr {$top + 0.39}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq ""} continue
        set y_via [expr {$k % 2 ? $top - 0.3 : $top + 0.265}]
        drop [expr {$x + [strip_x $l $nf $k]}] $y_via $net $buses
    }
    set y_gate [expr {$bottom - 0.35}]
    if {[llength [lsort -unique $gates]] == 1} {
        set pad [expr {($l - 0.04) / 2.0}]
        rect metal1 [expr {$x + [finger_x $l $nf 0] - $pad}] [expr {$bottom - 0.39}] \
            [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $pad}] [expr {$bottom - 0.16}]
        drop [expr {$x + [finger_x $l $nf [expr {$nf / 2}]]}] $y_gate [lindex $gates 0] $buses
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            drop [expr {$x + [finger_x $l $nf $k]}] $y_gate [lindex $gates $k] $buses
        }
    }
}

# guard ring to a metal4 line at x_line, through its side at x_ring
proc ring_tie {x_ring y x_line} {
    via mcon $x_ring $y
    stack $x_ring $y metal3
    hwire metal3 $x_ring $x_line $y 0.5
    via via3 $x_line $y
}

proc unit_gate {group side} {
    if {[string match C* $group]} {return VCM}
    return [lindex {{} P N} $side]
}

proc adder {name} {
    global rows input_rows input_fingers input_fw tail_fingers tail_fw bank_count bank_pitch
    global x_input x_bank x_out x_vss_input x_vss_bank x_vdd x_jumper x_jumper_vss source_nodes
    global y_input y_tail tail_nodes y_bank y_rl y_vss channel_gap re_end
    global unit_w unit_tail_w unit_re_l rl_l adder_buses
    load $name -force
    set x_left [expr {-$channel_gap}]
    set pattern $rows($name)
    set diagonal [expr {$name eq "adder_diagonal"}]
    set nodes $source_nodes($name)
    set channel {}
    foreach node $nodes {set span($node) {}}

    # INPUT ROWS
    set input [nfet [expr {$unit_w / 2.0 * $input_fingers}] 0.5 $input_fingers bottom]
    set ring [expr {$input_fw / 2.0 + 0.715}]
    set x_end [expr {$x_input + [strip_x 0.5 $input_fingers $input_fingers] + 0.2}]
    foreach row $input_rows y $y_input {
        lassign $row side index
        set drain [lindex {{} OUTN OUTP} $side]
        set sources [lsearch -all -inline -glob $nodes *$side]
        set gates [list A[unit_gate A $side] B[unit_gate B $side] VCM]
        set buses [bus_heights $y $ring [list $drain sa$side sb$side sca$side scb$side] $gates]
        set strips {}
        set fingers {}
        foreach group [lindex $pattern $index] {
            lappend strips $drain s[string tolower $group]$side
            set gate [expr {[string match C* $group] ? "VCM" : "$group[unit_gate $group $side]"}]
            lappend fingers $gate $gate
        }
        lappend strips $drain
        finger_row $input 0.5 $input_fingers $input_fw $x_input $y $strips $fingers $buses
        ring_tie $x_vss_input $y $x_vss_input

        foreach net $gates {
            hwire metal3 $x_left $x_end [dict get $buses $net] 0.5
            lappend channel $net [dict get $buses $net]
        }
        hwire metal3 [expr {$x_input - $input_fingers / 2.0 * 0.79}] [expr {$x_out($drain) + 0.25}] [dict get $buses $drain] 0.5
        via via3 $x_out($drain) [dict get $buses $drain]
        foreach net $sources {
            hwire metal3 [expr {$x_input - $input_fingers / 2.0 * 0.79}] [expr {$x_jumper($name,$net) + 0.25}] [dict get $buses $net] 0.5
            via via3 $x_jumper($name,$net) [dict get $buses $net]
            lappend span($net) [dict get $buses $net]
        }
    }
    vwire metal4 $x_vss_input [expr {$y_vss - 0.25}] [lindex $y_input end] 0.8
    via via3 $x_vss_input $y_vss

    # TAIL ROWS
    # The last five fingers of a row are the make-up units' tails.
    set tail [nfet [expr {$unit_tail_w * $tail_fingers}] 1 $tail_fingers bottom]
    set ring [expr {$tail_fw / 2.0 + 0.715}]
    foreach node $tail_nodes y $y_tail {
        set main s$node
        set makeup [expr {$diagonal ? $main : "sc$node"}]
        set buses [bus_heights $y $ring [lsort -unique [list $main $makeup]] VBN]
        set strips {}
        for {set k 0} {$k <= $tail_fingers} {incr k} {
            lappend strips [expr {$k % 2 == 0 ? "" : ($k < 12 ? $main : $makeup)}]
        }
        finger_row $tail 1 $tail_fingers $tail_fw $x_bank $y $strips [lrepeat $tail_fingers VBN] $buses
        foreach k {0 8 16} {
            via mcon [expr {$x_bank + [strip_x 1 $tail_fingers $k]}] [expr {$y + $tail_fw / 2.0 + 0.63}]
        }
        ring_tie [expr {$x_bank + [strip_x 1 $tail_fingers $tail_fingers] + 0.57}] $y $x_vss_bank

        set x_far [expr {$x_bank + [strip_x 1 $tail_fingers $tail_fingers] + 0.2}]
        hwire metal3 $x_left [expr {$x_bank + 0.2}] [dict get $buses VBN] 0.5
        lappend channel VBN [dict get $buses VBN]
        foreach net [lsort -unique [list $main $makeup]] {
            hwire metal3 [expr {$x_jumper($name,$net) - 0.25}] $x_far [dict get $buses $net] 0.5
            via via3 $x_jumper($name,$net) [dict get $buses $net]
            lappend span($net) [dict get $buses $net]
        }
    }

    # R_E BANK
    # Units alternate between the two pattern rows, dummies at both ends.
    set bank [device sky130_fd_pr__res_high_po_0p35 l $unit_re_l nx $bank_count]
    place $bank $x_bank $y_bank
    set ring 24.5
    set buses [bus_heights $y_bank $ring {sa2 sb2 sca2 scb2 VSS2} {sa1 sb1 sca1 scb1 VSS1}]
    set x_first [expr {$x_bank - ($bank_count - 1) / 2.0 * $bank_pitch}]
    for {set c 0} {$c < $bank_count} {incr c} {
        set x [expr {$x_first + $c * $bank_pitch}]
        if {$c == 0 || $c == $bank_count - 1} {
            set group ""
        } else {
            set group [string tolower [lindex $pattern [expr {($c - 1) % 2}] [expr {($c - 1) / 2}]]]
        }
        foreach s {-1 1} side {1 2} {
            set net [expr {$group eq "" ? "VSS$side" : "s$group$side"}]
            drop $x [expr {$y_bank + $s * $re_end}] $net $buses
        }
    }
    ring_tie [expr {$x_bank + 15.445}] $y_bank $x_vss_bank
    set x_far [expr {$x_first + ($bank_count - 1) * $bank_pitch + 0.2}]
    foreach net $nodes {
        hwire metal3 [expr {$x_jumper($name,$net) - 0.25}] $x_far [dict get $buses $net] 0.5
        via via3 $x_jumper($name,$net) [dict get $buses $net]
        lappend span($net) [dict get $buses $net]
    }
    foreach net {VSS1 VSS2} {
        hwire metal3 [expr {$x_first - 0.2}] [expr {$x_vss_bank + 0.25}] [dict get $buses $net] 0.5
        via via3 $x_vss_bank [dict get $buses $net]
    }
    vwire metal4 $x_vss_bank [expr {$y_vss - 0.25}] [expr {[dict get $buses VSS2] + 0.25}] 0.8
    set extent {}
    foreach node $nodes {
        set ys [lsort -real $span($node)]
        vwire metal4 $x_jumper($name,$node) [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.5
        lappend extent {*}$ys
    }
    set extent [lsort -real $extent]
    vwire metal4 $x_jumper_vss [expr {$y_vss - 0.25}] [expr {[lindex $extent end] + 0.25}] 0.5
    via via3 $x_jumper_vss $y_vss

    # R_L LOADS, a dummy on each side
    # Tops to the outputs, bottoms to VDD.
    set rl [res 5.73 $rl_l]
    set end [res_end $rl_l]
    set y_top [expr {$y_rl + $end}]
    set y_bottom [expr {$y_rl - $end}]
    foreach k {0 1 2 3} net {dummy OUTN OUTP dummy} {
        set x [expr {$x_input + ($k - 1.5) * 7.6}]
        place $rl $x $y_rl
        if {$net eq "dummy"} {
            vwire metal1 $x [expr {$y_vss - 0.2}] $y_top 0.4
            stack $x $y_vss metal3
            continue
        }
        set x_via [expr {$k == 1 ? $x - 1.5 : $x + 1.5}]
        set y_via [expr {$k == 1 ? $y_top : $y_top - 0.8}]
        stack $x_via $y_via metal3
        hwire metal3 [expr {$x_via - 0.25}] [expr {$x_out($net) + 0.25}] $y_via 0.5
        via via3 $x_out($net) $y_via
        vwire metal4 $x_out($net) [expr {$y_via - 0.25}] [dict get [bus_heights [lindex $y_input end] 1.89 $net {}] $net] 0.6
        stack $x_via $y_bottom metal3
    }
    hwire metal3 [expr {$x_input - 7.6 - 1.75}] [expr {$x_vdd + 0.25}] $y_bottom 0.5
    via via3 $x_vdd $y_bottom
    hwire metal3 $x_left [expr {$x_vss_bank + 0.25}] $y_vss 0.5
    via via3 $x_vss_bank $y_vss
    lappend channel VSS $y_vss

    set adder_buses $channel
    save $name
}

# MULTIPLIER UNITS
# Gate contacts below, even strips joined above in metal1, odd strips joined
# in metal2 at their bus height. nets: even odd gate, or "dummy". A unit with
# side -1 is wired as its mirror image, even nets on the strips from the right.

proc mos_unit {def w l nf x y nets rowbus {side 1}} {
    place $def $x $y
    set fw [expr {double($w) / $nf}]
    set bottom [expr {$y - $fw / 2.0 + 0.155}]
    set top [expr {$y + $fw / 2.0 + 0.155}]
    set pad [expr {($l - 0.04) / 2.0}]
    set first [expr {$x + [finger_x $l $nf 0] - $pad}]
    set last [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $pad}]
    rect metal1 $first [expr {$bottom - 0.39}] $last [expr {$bottom - 0.16}]
    set strip {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strip [expr {$x + $side * [strip_x $l $nf $k]}]
    }
    for {set k 0} {$k <= $nf} {incr k 2} {
        set xs [lindex $strip $k]
        rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
    }
    set x_even [lindex $strip 0]
    set x_even_last [lindex $strip [expr {2 * ($nf / 2)}]]
    rect metal1 [expr {min($x_even, $x_even_last) - 0.115}] [expr {$top + 0.14}] \
        [expr {max($x_even, $x_even_last) + 0.115}] [expr {$top + 0.39}]

    if {$nets eq "dummy"} {
        rect metal1 [expr {$x_even - 0.115}] [expr {$bottom - 0.39}] [expr {[lindex $strip $nf] + 0.115}] [expr {$top + 0.39}]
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
            via via1 [lindex $strip $k] $y_odd
        }
        hwire metal2 [lindex $strip 1] [lindex $strip [expr {$nf - ($nf % 2 == 0)}]] $y_odd 0.38
        via via2 [lindex $strip 1] $y_odd
    }
    if {$gate ne ""} {
        set x_gate [expr {$x + $side * [finger_x $l $nf [expr {$nf / 2}]]}]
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
    # The two gate buses of a pair are spaced wider than the rest, because
    # their coupling loads the port capacitors' gate side twice over.
    foreach net $gate k {0 1} {
        if {$net ne ""} {dict set result $net [expr {$y - $ring - 0.75 - 1.5 * $k}]}
    }
    return $result
}

proc row_unit_half {w l nf} {
    expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.51}
}

# MULTIPLIER
# Drawn in the signal path's own coordinates. The port capacitors stand in a
# column just right of the adders, the lower ports below the gap between the
# two adders and the upper ports above it. The tail row, the lower pair and
# the quad sit right of the column, level with the gap, with the R_M pair on
# top. Rows are centred at x_mid.

set x_mid 151.8
set y_tailrow 72.5
set y_lower 86.0
set y_quad 98.5
set x_cap 96.4
set y_cap {LON 33.0 LOP 71.5 UPP 111.5 UPN 150.0}
set x_gate {lgp 116.6 ugp 118.0 lgn 119.4 ugn 120.8}   ;# gate lines, right of the column
set x_mult_vss 122.4
set x_mult_vbm 123.8
set x_port_r 125.9                ;# first port bias resistor
set x_rm_vdd 168.8
set x_mult_out(OUTP) 182.3
set x_mult_out(OUTN) 183.7
set y_vdd 184.8
set y_top 186.0

# The P outputs of the adders cross to the column in the gap between the
# adders. The N outputs carry straight on from their loads, level with the
# outer capacitors.
set y_feed {LOP 90.5 UPP 92.5}

# tail line to the channel, under the lower adder
set y_route {VBM -1.4}

# port returns end on pads of their own below the resistors
set y_return -2.3

proc multiplier {name} {
    global tail_w tail_l tail_nf rm_w rm_l re_w re_l quad_w port_r_l cap_unit
    global x_mid y_tailrow y_lower y_quad channel_gap x_cap y_cap x_gate y_feed
    global x_mult_vss x_mult_vbm x_port_r x_rm_vdd x_mult_out y_vdd y_top y_route y_return x_vss_bank y_vss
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

    # The outputs swap heights at x_mid, so that each runs half its length
    # next to the ug buses and half next to the dq buses, which all span the
    # row. Every second quad unit is wired mirrored, so that an output strip at
    # the edge of a unit never faces a dq strip of its neighbour, which would
    # couple one output to one dq line only.
    set bus_q_right [dict merge $bus_q [list OUTP [dict get $bus_q OUTN] OUTN [dict get $bus_q OUTP]]]
    foreach row [list $lower $quad] y [list $y_lower $y_quad] buses [list $bus_l $bus_q] {
        set n [llength $row]
        set is_quad [expr {$row eq $quad}]
        for {set k 0} {$k < $n} {incr k} {
            set x [expr {$x_mid + ($k - ($n - 1) / 2.0) * $unit_pitch}]
            set nets [lindex $row $k]
            set unit_buses $buses
            set side 1
            if {$is_quad && $x > $x_mid} {set unit_buses $bus_q_right}
            if {$is_quad && $k % 2 == 0 && $nets ne "dummy"} {set side -1}
            mos_unit $unit $unit_w 0.5 5 $x $y $nets $unit_buses $side
        }
    }
    set quad_span [expr {5 * $unit_pitch}]

    # ROW BUSES AND JUMPERS
    # sl and dq cross between rows on metal4 just outside the row they leave
    set jumper(sl1) [expr {$x_mid - 19.0}]
    set jumper(sl2) [expr {$x_mid + 19.0}]
    set jumper(dq1) [expr {$x_mid - 21.0}]
    set jumper(dq2) [expr {$x_mid + 21.0}]
    foreach {buses net from to} [list \
            $bus_t VSS $x_mult_vss [expr {$x_mid + $tail_span}] \
            $bus_t VBM $x_mult_vbm [expr {$x_mid + $tail_span}] \
            $bus_t sl1 $jumper(sl1) $x_mid \
            $bus_t sl2 $x_mid $jumper(sl2) \
            $bus_l sl1 $jumper(sl1) [expr {$x_mid + 8.7}] \
            $bus_l sl2 [expr {$x_mid - 8.7}] $jumper(sl2) \
            $bus_l VSS $x_mult_vss [expr {$x_mid + 15}] \
            $bus_l dq1 $jumper(dq1) [expr {$x_mid + 8.7}] \
            $bus_l dq2 [expr {$x_mid - 8.7}] $jumper(dq2) \
            $bus_l lgp [dict get $x_gate lgp] [expr {$x_mid + 8.8}] \
            $bus_l lgn [dict get $x_gate lgn] [expr {$x_mid + 8.8}] \
            $bus_q dq1 [expr {$x_mid - $quad_span}] [expr {$x_mid + $quad_span}] \
            $bus_q dq2 [expr {$x_mid - $quad_span}] [expr {$x_mid + $quad_span}] \
            $bus_q VSS $x_mult_vss [expr {$x_mid + $quad_span + 3}] \
            $bus_q OUTP [expr {$x_mid - $quad_span}] $x_mid \
            $bus_q OUTN [expr {$x_mid - $quad_span}] [expr {$x_mid - 0.75}] \
            $bus_q_right OUTP $x_mid [expr {$x_mult_out(OUTP) + 0.25}] \
            $bus_q_right OUTN [expr {$x_mid + 0.75}] [expr {$x_mult_out(OUTN) + 0.25}] \
            $bus_q ugp [dict get $x_gate ugp] [expr {$x_mid + $quad_span}] \
            $bus_q ugn [dict get $x_gate ugn] [expr {$x_mid + $quad_span}]] {
        hwire metal3 $from $to [dict get $buses $net] 0.5
    }

    # output crossing: OUTP steps up in metal3, OUTN passes it in metal4
    set y_low [dict get $bus_q OUTP]
    set y_high [dict get $bus_q OUTN]
    vwire metal3 $x_mid [expr {$y_low - 0.25}] [expr {$y_high + 0.25}] 0.5
    foreach x [list [expr {$x_mid - 1.0}] [expr {$x_mid + 1.0}]] y [list $y_high $y_low] {
        via via3 $x $y
        vwire metal4 $x [expr {min($y, $y_quad) - 0.25}] [expr {max($y, $y_quad) + 0.25}] 0.5
    }
    hwire metal4 [expr {$x_mid - 1.25}] [expr {$x_mid + 1.25}] $y_quad 0.5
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
    foreach k {0 1 2 3} net {dummy OUTP OUTN dummy} {
        set x [expr {$x_mid + ($k - 1.5) * 7.6}]
        place $rm $x $y_rm
        if {$net eq "dummy"} {
            vwire metal1 $x [expr {$y_rm + $end}] [dict get $bus_q VSS] 0.4
            stack $x [dict get $bus_q VSS] metal3
            continue
        }
        set y_out [dict get [expr {$x > $x_mid ? $bus_q_right : $bus_q}] $net]
        stack [expr {$x - 1.5}] [expr {$y_rm - $end}] metal4
        vwire metal4 [expr {$x - 1.5}] [expr {$y_rm - $end}] $y_out 0.8
        via via3 [expr {$x - 1.5}] $y_out
        stack [expr {$x + 1.5}] [expr {$y_rm + $end}] metal3
    }
    hwire metal3 [expr {$x_mid - 3.8 + 1.25}] [expr {$x_rm_vdd + 0.25}] [expr {$y_rm + $end}] 0.5
    via via3 $x_rm_vdd [expr {$y_rm + $end}]
    vwire metal4 $x_rm_vdd [expr {$y_rm + $end - 0.25}] [expr {$y_vdd + 0.25}] 0.8
    via via3 $x_rm_vdd $y_vdd

    # PORT CAPACITORS
    # Each array is mirrored so that its bottom plate strips face the adders.
    # The strips are joined on the side away from the gap and the top plates
    # on the side towards it, where they run right to their gate line.
    set cap [device sky130_fd_pr__cap_mim_m3_1 w $cap_unit l $cap_unit nx 2 ny 2]
    set x_strip [expr {$x_cap - 18.2}]
    foreach port {LON LOP UPP UPN} gate {lgn lgp ugp ugn} {
        set y [dict get $y_cap $port]
        set s [expr {[string index $port 0] eq "L" ? 1 : -1}]
        place $cap $x_cap $y [expr {$s > 0 ? "h" : "180"}]
        set x_line [dict get $x_gate $gate]
        set buses [expr {$s > 0 ? $bus_l : $bus_q}]
        foreach x [list $x_strip [expr {$x_cap + 0.86}]] {
            vwire metal4 $x [expr {$y - $s * 17.0}] [expr {$y - $s * 18.75}] 0.52
        }
        hwire metal4 [expr {$x_strip - 0.26}] [expr {$x_cap + 1.12}] [expr {$y - $s * 18.5}] 0.5
        foreach x [list [expr {$x_cap - 8.8}] [expr {$x_cap + 10.26}]] {
            vwire metal4 $x [expr {$y + $s * 17.0}] [expr {$y + $s * 18.75}] 0.52
        }
        set y_join [expr {$y + $s * 18.5}]
        hwire metal4 [expr {$x_cap - 9.06}] [expr {$x_line + 0.26}] $y_join 0.5
        vwire metal4 $x_line $y_join [dict get $buses $gate] 0.52
        via via3 $x_line [dict get $buses $gate]

        # inner bottom plates up (or down) to the gap
        if {[dict exists $y_feed $port]} {
            set y_in [dict get $y_feed $port]
            vwire metal4 $x_strip [expr {$y + $s * 17.0}] [expr {$y_in + $s * 0.25}] 0.52
            via via3 $x_strip $y_in
        }
    }

    # PORT BIAS RESISTORS
    set rb [res 0.35 $port_r_l]
    set end [res_end $port_r_l]
    set y_rb [expr {[dict get $bus_t VBM] - 0.5 - $end}]
    foreach k {0 1 2 3} gate {lgp lgn ugp ugn} {
        set x [expr {$x_port_r + 2.5 * $k}]
        place $rb $x $y_rb
        set buses [expr {[string index $gate 0] eq "l" ? $bus_l : $bus_q}]
        via via1 $x [expr {$y_rb + $end}]
        vwire metal2 $x [expr {$y_rb + $end}] [dict get $buses $gate] 0.3
        via via2 $x [dict get $buses $gate]
        via via1 $x [expr {$y_rb - $end}]
        vwire metal2 $x [expr {$y_rb - $end}] $y_return 0.3
        via via2 $x $y_return
        square metal3 $x $y_return 0.6
    }

    # SUPPLY AND BIAS LINES
    # VSS joins the lower adder's own line, the rest run on to the channel.
    hwire metal3 $x_vss_bank [expr {$x_mult_vss + 0.25}] $y_vss 0.5
    hwire metal3 $x_left [expr {$x_mult_vbm + 0.25}] [dict get $y_route VBM] 0.5
    foreach x [list $x_mult_vss $x_mult_vbm] ys [list \
            [list $y_vss [dict get $bus_t VSS] [dict get $bus_l VSS] [dict get $bus_q VSS]] \
            [list [dict get $y_route VBM] [dict get $bus_t VBM]]] {
        vwire metal4 $x [expr {[lindex $ys 0] - 0.25}] [expr {[lindex $ys end] + 0.25}] 0.8
        foreach y $ys {via via3 $x $y}
    }

    # OUTPUTS
    foreach net {OUTP OUTN} {
        set y [dict get $bus_q_right $net]
        via via3 $x_mult_out($net) $y
        vwire metal4 $x_mult_out($net) $y $y_top 0.8
    }
    save $name
}

# SIGNAL PATH
# The lower-port adder at the bottom and the upper-port adder upside down
# above it, so that both input blocks face the gap between them, and the
# multiplier to their right.

set y_upper 183.0

proc signal_path {name lower upper multiplier} {
    global y_upper x_out x_vdd y_rl rl_l input_top y_feed x_cap y_vdd
    load $name -force
    place $lower 0 0
    place $upper 0 $y_upper v
    place $multiplier 0 0
    set x_strip [expr {$x_cap - 18.2}]

    foreach port {LOP UPP} {
        set x $x_out(OUTP)
        set y [dict get $y_feed $port]
        if {$port eq "LOP"} {
            vwire metal4 $x [expr {$input_top - 0.3}] [expr {$y + 0.25}] 0.6
        } else {
            vwire metal4 $x [expr {$y - 0.25}] [expr {$y_upper - $input_top + 0.3}] 0.6
        }
        via via3 $x $y
        hwire metal3 [expr {$x - 0.25}] [expr {$x_strip + 0.25}] $y 0.5
    }

    # The N outputs end on the outer capacitors' bottom plates, which the
    # arrays join to their strips themselves.
    set y_load [expr {$y_rl + [res_end $rl_l]}]
    foreach y [list $y_load [expr {$y_upper - $y_load}]] {
        hwire metal3 $x_out(OUTN) [expr {$x_strip + 0.25}] $y 0.5
    }

    # supply up to the strap over the upper adder
    vwire metal4 $x_vdd [expr {$y_rl - [res_end $rl_l] - 0.25}] [expr {$y_vdd + 0.25}] 0.8
    via via3 $x_vdd $y_vdd
    save $name
}

# TOP LEVEL
# The Q path on the right, the I path as its mirror image on the left, with
# the input and bias channel between them. Each side has its own copy of
# every channel line, strapped to the other across the channel.

set channel {P0 P90 P180 P270 VCM VBN VSS VBM}
set x_path 16.6

# adder buses onto the channel: bus net -> channel line
# The diagonal adders' VCM buses have no gate on them and are tied to VCM
# only to load their inputs as the axis adders' buses do.
set inputs(A45) {AP P0 AN P180 BP P90 BN P270 VCM VCM VBN VBN VSS VSS}
set inputs(A135) {AP P90 AN P270 BP P180 BN P0 VCM VCM VBN VBN VSS VSS}
set inputs(A0) {AP P0 AN P180 BP P0 BN P180 VCM VCM VBN VBN VSS VSS}
set inputs(A90) {AP P90 AN P270 BP P90 BN P270 VCM VCM VBN VBN VSS VSS}

proc line_x {side net} {
    global channel x_path
    set x [expr {$x_path - 3.2 - 1.4 * [lsearch $channel $net]}]
    expr {$side eq "I" ? -$x : $x}
}

adder adder_diagonal
adder adder_axis
set input_top [expr {[lindex $y_input end] + $input_fw / 2.0 + 0.715 + 0.75}]
multiplier multiplier
signal_path path_i adder_diagonal adder_diagonal multiplier
signal_path path_q adder_axis adder_axis multiplier

load doubler_core -force
place path_q $x_path 0
place path_i [expr {-$x_path}] 0 h

# taps of every bus that reaches the channel
foreach side {I I Q Q} adder {A45 A135 A0 A90} upper {0 1 0 1} {
    foreach {net y} $adder_buses {
        lappend taps($side,[dict get $inputs($adder) $net]) [expr {$upper ? $y_upper - $y : $y}]
    }
}
foreach side {I Q} {
    dict for {net y} $y_route {lappend taps($side,$net) $y}
}

# Input straps cross in the gap between the input blocks, the rest below
# the lower input blocks, where no bus enters the channel.
foreach net $channel {
    set k [lsearch $channel $net]
    set y_strap [expr {$k < 5 ? 86.0 + 0.9 * $k : 31.0 + 0.9 * ($k - 5)}]
    hwire metal3 [line_x I $net] [line_x Q $net] $y_strap 0.5
    foreach side {I Q} {
        set ys [lsort -real [list $y_strap {*}$taps($side,$net)]]
        set line_bottom($side,$net) [lindex $ys 0]
        vwire metal4 [line_x $side $net] [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}] 0.8
        foreach y $ys {via via3 [line_x $side $net] $y}
    }
}

# supply strap over the upper adders
hwire metal3 [expr {-$x_path - $x_rm_vdd}] [expr {$x_path + $x_rm_vdd}] $y_vdd 0.5

# PORTS
set number 0
foreach net {P0 P90 P180 P270 MIP MIN MQP MQN VBN VBM VCM RILP RILN RIUP RIUN RQLP RQLN RQUP RQUN VDD VSS} {
    incr number
    switch -glob $net {
        RI* - RQ* {
            set k [lsearch {LP LN UP UN} [string range $net 2 end]]
            set x [expr {$x_path + $x_port_r + 2.5 * $k}]
            pin $net $number [expr {[string index $net 1] eq "I" ? -$x : $x}] $y_return metal3
        }
        MI* - MQ* {
            set side [string index $net 1]
            set x $x_mult_out([expr {[string index $net 2] eq "N" ? "OUTN" : "OUTP"}])
            set x [expr {($side eq "I" ? -1 : 1) * ($x_path + $x)}]
            pin $net $number $x [expr {$y_top - 0.3}] metal4
        }
        VDD {pin $net $number 0 $y_vdd metal3}
        default {pin $net $number [line_x Q $net] [expr {$line_bottom(Q,$net) - 0.1}] metal4}
    }
}

finish_layout doubler_core
