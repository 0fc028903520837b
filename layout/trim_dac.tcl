set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout trim_dac
load trim_dac -force

# SMALL DEVICES
# Switches and bit drivers, one finger each. Both bars run out to the left
# so that their vias sit clear of the strips: the even strip joins the bar
# beyond its far end, the gate bar takes the gate contact. The odd strip gets
# a via of its own. flip -1 puts the gate above. Each net given a height
# drops there in metal2 and meets metal3.
proc small {def fw x y kind flip even odd gate {y_even ""} {y_odd ""} {y_gate ""}} {
    place $def $x $y [expr {$flip < 0 ? "v" : ""}]
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    set gap [expr {$kind eq "p" ? 0.045 : 0.0}]
    set centre [expr {$y + $flip * $offset}]
    set top [expr {$centre + $flip * $fw / 2.0}]
    set bottom [expr {$centre - $flip * $fw / 2.0}]
    set x_even [expr {$x - 0.22}]
    set x_odd [expr {$x + 0.22}]
    set x_via [expr {$x - 0.6}]

    rect metal1 [expr {$x - 0.79}] [expr {$bottom - $flip * (0.16 + $gap)}] [expr {$x + 0.145}] [expr {$bottom - $flip * (0.39 + $gap)}]
    set y_via [expr {$bottom - $flip * (0.35 + $gap)}]
    via via1 $x_via $y_via
    if {$y_gate ne ""} {
        vwire metal2 $x_via $y_via $y_gate 0.3
        via via2 $x_via $y_gate
    }

    rect metal1 [expr {$x_even - 0.115}] $top [expr {$x_even + 0.115}] [expr {$top + $flip * 0.39}]
    rect metal1 [expr {$x - 0.79}] $top [expr {$x_even + 0.115}] [expr {$top + $flip * 0.39}]
    set y_via [expr {$top + $flip * 0.265}]
    via via1 $x_via $y_via
    if {$y_even ne ""} {
        vwire metal2 $x_via $y_via $y_even 0.3
        via via2 $x_via $y_even
    }
    if {$even eq "VSS" || $even eq "VDD"} {
        via mcon $x_via [expr {$y + $flip * ($fw / 2.0 + 0.63 + $offset - 0.155)}]
    }

    rect metal1 [expr {$x_odd - 0.13}] [expr {$centre - 0.16}] [expr {$x_odd + 0.13}] [expr {$centre + 0.16}]
    square via1 $x_odd $centre 0.26
    rect metal2 [expr {$x_odd - 0.16}] [expr {$centre - 0.22}] [expr {$x_odd + 0.16}] [expr {$centre + 0.22}]
    if {$y_odd ne ""} {
        vwire metal2 $x_odd $centre $y_odd 0.3
        via via2 $x_odd $y_odd
    }
}

# UNIT ARRAY
# Each half is 12 columns of 8 units inside a ring of dummy sources. A unit
# is its W=1 L=6.7 source, gate above, with its W=8 L=0.5 cascode above it.
# Every row carries VSS, VBN and VBC in metal1 across the whole DAC. A
# column of one group joins its units' nodes (source drain, cascode
# source) and drains in two metal2 lines; the two mixed columns hold the
# small bits in blocks, point-symmetric about the array centre, and reach
# tracks of their own through metal3 stubs.

set pitch_x 8.95
set pitch_y 8.96
set columns {P N M P N B B N P M N P}
set mixed(2) {3 3 3 3 2 2 1 0}
set mixed(9) {X 1 2 2 3 3 3 3}
set node_x 3.495
set drain_x 2.705
set casc_dx 2.705
set casc_dy 4.48
set tracks {-3.3 -2.6 -1.9 -1.2 -0.5 0.2 0.9}

set source [device sky130_fd_pr__nfet_01v8 w 1 l 6.7 nf 1 topc 0 botc 1]
set casc [nfet 8 0.5 2 bottom]

# link lines under the array, from the top
set links {T${H}P T${H}N ${g}4d ${g}3d ${g}2d ${g}1d ${g}0d ${g}ps ${g}ns ${g}4s ${g}3s ${g}2s ${g}1s}
set y_link0 -11.0

proc group_nets {group g H} {
    switch $group {
        P {return [list ${g}ps T${H}P]}
        N {return [list ${g}ns T${H}N]}
        X {return [list ${g}xs T${H}N]}
        B {return [list ${g}4s ${g}4d]}
        default {return [list ${g}${group}s ${g}${group}d]}
    }
}

proc link_y {net g H} {
    global links y_link0
    set k 0
    foreach name $links {
        if {[subst $name] eq $net} {return [expr {$y_link0 - 0.9 * $k}]}
        incr k
    }
    error "no link line for $net"
}

proc source_unit {x y dummy} {
    global source node_x
    place $source $x $y v
    # VSS strip down to the row line, and the node strip too in a dummy
    set strips [list -$node_x]
    if {$dummy} {lappend strips $node_x}
    foreach sx $strips {
        rect metal1 [expr {$x + $sx - 0.115}] [expr {$y - 1.0}] [expr {$x + $sx + 0.115}] [expr {$y - 0.6}]
    }
    foreach dx {-2.0 0.0 2.0} {via mcon [expr {$x + $dx}] [expr {$y - 1.13}]}
}

proc cascode_unit {x y} {
    global casc casc_dx casc_dy node_x drain_x
    set xc [expr {$x + $casc_dx}]
    set yc [expr {$y + $casc_dy}]
    place $casc $xc $yc
    set top [expr {$yc + 2.0 + 0.155}]
    foreach sx {-0.79 0.79} {
        rect metal1 [expr {$xc + $sx - 0.115}] $top [expr {$xc + $sx + 0.115}] [expr {$top + 0.39}]
    }
    rect metal1 [expr {$xc - 0.905}] [expr {$top + 0.14}] [expr {$xc + 0.905}] [expr {$top + 0.39}]
    via via1 [expr {$x + $node_x}] [expr {$y - 0.155}]
    via via1 [expr {$x + $node_x}] [expr {$y + 3.48}]
    via via1 [expr {$x + $drain_x}] [expr {$y + 4.98}]
}

proc half_array {H x0} {
    global pitch_x pitch_y columns mixed node_x drain_x tracks span
    set g [string tolower $H]

    # DUMMY RING
    for {set c -1} {$c <= 12} {incr c} {
        foreach r {-1 8} {source_unit [expr {$x0 + $c * $pitch_x}] [expr {$r * $pitch_y}] 1}
    }
    for {set r 0} {$r < 8} {incr r} {
        foreach c {-1 12} {source_unit [expr {$x0 + $c * $pitch_x}] [expr {$r * $pitch_y}] 1}
    }

    # UNITS
    for {set c 0} {$c < 12} {incr c} {
        set xu [expr {$x0 + $c * $pitch_x}]
        set group [lindex $columns $c]
        for {set r 0} {$r < 8} {incr r} {
            set yu [expr {$r * $pitch_y}]
            source_unit $xu $yu 0
            cascode_unit $xu $yu
        }
        if {$group ne "M"} {
            lassign [group_nets $group $g $H] node drain
            set y_top [expr {7 * $pitch_y}]
            foreach net [list $node $drain] dx [list $node_x $drain_x] y_end [list [expr {$y_top + 3.48}] [expr {$y_top + 4.98}]] {
                set y_link [link_y $net $g $H]
                vwire metal2 [expr {$xu + $dx}] $y_link $y_end 0.3
                via via2 [expr {$xu + $dx}] $y_link
                lappend span($net) [expr {$xu + $dx}]
            }
            continue
        }

        # mixed column: a track for every net that leaves it
        set nets {}
        foreach bit $mixed($c) {
            lassign [group_nets $bit $g $H] node drain
            if {$bit ne "X" && $bit ne "0" && [lsearch $nets $node] < 0} {lappend nets $node}
        }
        foreach bit $mixed($c) {
            lassign [group_nets $bit $g $H] node drain
            if {[lsearch $nets $drain] < 0} {lappend nets $drain}
        }
        foreach net $nets dx [lrange $tracks 0 [expr {[llength $nets] - 1}]] {set track($net) [expr {$xu + $dx}]}
        set high {}
        for {set r 0} {$r < 8} {incr r} {
            set yu [expr {$r * $pitch_y}]
            lassign [group_nets [lindex $mixed($c) $r] $g $H] node drain
            set xn [expr {$xu + $node_x}]
            set xd [expr {$xu + $drain_x}]
            vwire metal2 $xn [expr {$yu - 0.155}] [expr {$yu + 3.48}] 0.3
            vwire metal2 $xd [expr {$yu + 4.98}] [expr {$yu + 5.9}] 0.3
            if {[info exists track($node)]} {
                via via2 $xn [expr {$yu + 1.6}]
                hwire metal3 [expr {$track($node) - 0.25}] $xn [expr {$yu + 1.6}] 0.5
                via via2 $track($node) [expr {$yu + 1.6}]
                dict set high $node [expr {$yu + 1.6}]
            } else {
                tag $node $xn [expr {$yu + 1.6}] metal2
            }
            via via2 $xd [expr {$yu + 5.9}]
            hwire metal3 [expr {$track($drain) - 0.25}] $xd [expr {$yu + 5.9}] 0.5
            via via2 $track($drain) [expr {$yu + 5.9}]
            dict set high $drain [expr {$yu + 5.9}]
        }
        dict for {net y_high} $high {
            set y_link [link_y $net $g $H]
            vwire metal2 $track($net) $y_link $y_high 0.3
            via via2 $track($net) $y_link
            lappend span($net) $track($net)
        }
    }
}

# SWITCHES
# P and N switch of every bit under the six middle columns, two to a column
# left of its metal2 lines, each between its bit's drain line and TxP or TxN
# above, gates on the bit lines below
set y_switch -26.0
set y_bits_top -29.5

proc bit_line {name} {
    global y_bits_top
    set k [lsearch {b0 bn0 b1 bn1 b2 bn2 b3 bn3 b4 bn4} $name]
    expr {$y_bits_top - 0.9 * $k}
}

set switch_width {0 0.5 1 0.5 2 1 3 2 4 2}
proc switches {H x0} {
    global switch_width span pitch_x
    set g [string tolower $H]
    set units {}
    foreach k {0 1 2 3 4} {
        foreach side {P N} {
            set copies [expr {$k == 4 ? 2 : 1}]
            for {set n 0} {$n < $copies} {incr n} {lappend units [list $k $side]}
        }
    }
    set n 0
    foreach unit $units {
        lassign $unit k side
        set x [expr {$x0 + (3 + $n / 2) * $pitch_x + ($n % 2 ? -0.2 : -2.8)}]
        set w [dict get $switch_width $k]
        set def [device sky130_fd_pr__nfet_01v8 w $w l 0.15 nf 1 topc 0 botc 1]
        set out T$H$side
        set drain $g${k}d
        set gate [expr {$side eq "P" ? "b$k" : "bn$k"}]
        small $def $w $x $::y_switch n 1 $out $drain $gate \
            [link_y $out $g $H] [link_y $drain $g $H] [bit_line $gate]
        lappend span($out) [expr {$x - 0.6}]
        lappend span($drain) [expr {$x + 0.22}]
        lappend span($gate) [expr {$x - 0.6}]
        incr n
    }
}

# LINK LINES AND OUTPUTS
proc link_lines {H x0} {
    global links span
    set g [string tolower $H]
    foreach name $links {
        set net [subst $name]
        if {![info exists span($net)]} continue
        set xs [lsort -real $span($net)]
        hwire metal3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [link_y $net $g $H] 0.5
    }
    foreach side {P N} dx {-11.5 -10.0} {
        set net T$H$side
        set x [expr {$x0 + $dx}]
        hwire metal3 [expr {$x - 0.25}] [lindex [lsort -real $span($net)] 0] [link_y $net $g $H] 0.5
        via via3 $x [link_y $net $g $H]
        vwire metal4 $x [link_y $net $g $H] $::y_top 0.6
        set ::x_pin($net) $x
    }
    tag ${g}ps [lindex $span(${g}ps) 0] [link_y ${g}ps $g $H] metal3
    tag ${g}ns [lindex $span(${g}ns) 0] [link_y ${g}ns $g $H] metal3
    foreach k {0 1 2 3 4} {
        tag $g${k}d [lindex $span($g${k}d) 0] [link_y $g${k}d $g $H] metal3
        if {$k > 0} {tag $g${k}s [lindex $span($g${k}s) 0] [link_y $g${k}s $g $H] metal3}
    }
}

set x0(I) 0.0
set x0(Q) [expr {14 * $pitch_x + 4.0}]
set y_top [expr {8 * $pitch_y + 2.0}]

half_array I $x0(I)
half_array Q $x0(Q)
switches I $x0(I)
switches Q $x0(Q)
link_lines I $x0(I)
link_lines Q $x0(Q)

# ROW LINES
set x_start [expr {$x0(I) - 13.5}]
set x_stop [expr {$x0(Q) + 11 * $pitch_x + 4.5 + 9.0}]
for {set r -1} {$r <= 8} {incr r} {
    set yu [expr {$r * $pitch_y}]
    hwire metal1 $x_start $x_stop [expr {$yu - 1.13}] 0.35
    hwire metal1 $x_start $x_stop [expr {$yu + 0.62}] 0.23
    if {$r >= 0 && $r < 8} {hwire metal1 $x_start $x_stop [expr {$yu + 2.36}] 0.23}
}

# The two all-dummy rows tie their gate line to VSS at the left end rather than to VBN, so
# that their 56 gates do not add about 3 pF to the line that IREF charges at wake-up.
foreach r {-1 8} {
    set yu [expr {$r * $pitch_y}]
    hwire metal1 [expr {$x_start - 1.0}] $x_start [expr {$yu - 1.13}] 0.35
    hwire metal1 [expr {$x_start - 1.0}] $x_start [expr {$yu + 0.62}] 0.23
    vwire metal1 [expr {$x_start - 0.8}] [expr {$yu - 1.13}] [expr {$yu + 0.62}] 0.3
}

# straps in the gap between the halves
set x_gap [expr {($x0(I) + 12 * $pitch_x + $x0(Q) - $pitch_x) / 2.0}]
set strap [dict create VSS [expr {$x_gap - 1.2}] VBN $x_gap VBC [expr {$x_gap + 1.2}]]
for {set r -1} {$r <= 8} {incr r} {
    set yu [expr {$r * $pitch_y}]
    via via1 [dict get $strap VSS] [expr {$yu - 1.13}]
    if {$r >= 0 && $r < 8} {
        via via1 [dict get $strap VBN] [expr {$yu + 0.62}]
        via via1 [dict get $strap VBC] [expr {$yu + 2.36}]
    }
}
vwire metal2 [dict get $strap VBN] [expr {-$pitch_y + 0.4}] $y_top 0.4
vwire metal2 [dict get $strap VBC] 2.0 $y_top 0.4

# BIT DRIVERS
# inverter and buffer of each bit side by side, P row above the N row, below
# the bit lines just right of the gap, so that the lines reach both halves alike
set x_driver [expr {$x_gap + 4.0}]
set y_p [expr {[bit_line bn4] - 4.0}]
set y_n [expr {$y_p - 3.2}]
set y_vdd [expr {$y_p + 2.0}]
set y_vss [expr {$y_n - 2.0}]
set y_bottom [expr {$y_vss - 2.0}]
set pfet_def [pfet 1 0.15 1 bottom]
set nfet_def [nfet 0.42 0.15 1 bottom]
foreach k {0 1 2 3 4} {
    foreach stage {inv buf} j {0 1} {
        set x [expr {$x_driver + (2 * $k + $j) * 2.8}]
        set in [expr {$stage eq "inv" ? "CODE$k" : "bn$k"}]
        set out [expr {$stage eq "inv" ? "bn$k" : "b$k"}]
        small $pfet_def 1.0 $x $y_p p 1 VDD $out $in $y_vdd
        small $nfet_def 0.42 $x $y_n n -1 VSS $out $in $y_vss
        vwire metal2 [expr {$x - 0.6}] [expr {$y_p - 0.715}] [expr {$y_n + 0.405}] 0.3
        vwire metal2 [expr {$x + 0.22}] [expr {$y_p + 0.18}] [expr {$y_n - 0.155}] 0.3
        set x_out($stage$k) [expr {$x + 0.22}]
        set x_in($stage$k) [expr {$x - 0.6}]
    }
    set y_mid [expr {$y_p - 1.35}]
    set y_code [expr {$y_p - 2.25}]
    via via2 $x_out(inv$k) $y_mid
    via via2 $x_in(buf$k) $y_mid
    hwire metal3 $x_out(inv$k) $x_in(buf$k) $y_mid 0.5
    set x_up [expr {($x_out(inv$k) + $x_in(buf$k)) / 2.0}]
    via via3 $x_up $y_mid
    vwire metal4 $x_up $y_mid [bit_line bn$k] 0.5
    via via3 $x_up [bit_line bn$k]
    via via2 $x_out(buf$k) $y_mid
    via via3 $x_out(buf$k) $y_mid
    vwire metal4 $x_out(buf$k) $y_mid [bit_line b$k] 0.5
    via via3 $x_out(buf$k) [bit_line b$k]
    lappend span(b$k) $x_out(buf$k)
    lappend span(bn$k) $x_up
    set x_code [expr {$x_in(inv$k) - 0.7}]
    via via2 $x_in(inv$k) $y_code
    hwire metal3 [expr {$x_code - 0.25}] $x_in(inv$k) $y_code 0.5
    via via3 $x_code $y_code
    vwire metal4 $x_code $y_bottom $y_code 0.5
    set x_pin(CODE$k) $x_code
}
set x_driver_end [expr {$x_driver + 9 * 2.8 + 2.0}]
rect nwell [expr {$x_driver - 1.4}] [expr {$y_p - 1.42}] $x_driver_end [expr {$y_p + 1.42}]
hwire metal3 [expr {$x_driver - 1.4}] $x_driver_end $y_vdd 0.5
hwire metal3 [dict get $strap VSS] $x_driver_end $y_vss 0.5
via via3 $x_driver_end $y_vdd
vwire metal4 $x_driver_end $y_bottom $y_vdd 0.6
set x_pin(VDD) $x_driver_end
vwire metal2 [dict get $strap VSS] $y_bottom $y_top 0.4
via via2 [dict get $strap VSS] $y_vss

# BIT LINES
foreach name {b0 bn0 b1 bn1 b2 bn2 b3 bn3 b4 bn4} {
    set xs [lsort -real $span($name)]
    hwire metal3 [expr {[lindex $xs 0] - 0.25}] [expr {[lindex $xs end] + 0.25}] [bit_line $name] 0.5
    tag $name [lindex $xs 0] [bit_line $name] metal3
}

# PORTS
set number 0
foreach net {CODE0 CODE1 CODE2 CODE3 CODE4 TIP TIN TQP TQN VBN VBC VDD VSS} {
    incr number
    switch -glob $net {
        CODE* - VDD {pin $net $number $x_pin($net) [expr {$y_bottom + 0.3}] metal4}
        T* {pin $net $number $x_pin($net) [expr {$y_top - 0.3}] metal4}
        VSS {pin $net $number [dict get $strap VSS] [expr {$y_bottom + 0.3}] metal2}
        default {pin $net $number [dict get $strap $net] [expr {$y_top - 0.3}] metal2}
    }
}

finish_layout trim_dac
