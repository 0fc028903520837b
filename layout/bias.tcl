set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout draw.tcl]

start_layout bias
load bias -force

# ROW WIRING
# Every device is placed in a row and every terminal drops on metal2 to a
# metal3 track of its net: strips above the row, gates and guard rings below.
# Tracks run left to a metal4 trunk in the channel at the left edge, where a
# net meets its tracks in other rows and its port.

set gap 0.4                ;# between guard rings
set track_pitch 0.9
set trunk_pitch 1.0
set tracks {}
set trunk_ys {}

proc mos_size {type w l nf} {
    set fw [expr {double($w) / $nf}]
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.51}]
    set high [expr {$fw / 2.0 + ($type eq "p" ? 0.74 : 0.715)}]
    list $half $high
}

# type n, p or lvt; nets even odd gate body
proc mos {type w l nf even odd gate body} {
    lassign [mos_size $type $w $l $nf] half high
    list mos [list $type $w $l $nf $even $odd $gate $body] $half $high
}

proc dummy {type w l {nf 1}} {
    set rail [expr {$type eq "p" ? "VDD" : "VSS"}]
    mos $type $w $l $nf $rail $rail $rail $rail
}

# resistor units side by side, ends {top bottom} for each unit
proc resistor {w l ends} {
    set nx [llength $ends]
    set half [expr {(($nx - 1) * 0.83 + $w) / 2.0 + 0.65}]
    list res [list $w $l $ends] $half [expr {$l / 2.0 + 2.73}]
}

# units in series, joined at alternate ends
proc serpentine {l nx first last} {
    set half [expr {(($nx - 1) * 0.83 + 0.35) / 2.0 + 0.65}]
    list serpentine [list $l $nx $first $last] $half [expr {$l / 2.0 + 2.73}]
}

# Tracks keep 1.34 um from the capacitor, as other metal3 must.
proc mim {size top bottom} {
    list mim [list $size $top $bottom] [expr {$size / 2.0 + 0.93}] [expr {$size / 2.0 + 0.2 + 1.2}]
}

proc space {width} {list space {} [expr {$width / 2.0}] 0}

proc up {x y net} {global drops; lappend drops [list $x $y $net up metal2]}
proc down {x y net} {global drops; lappend drops [list $x $y $net down metal2]}

proc draw_mos {x y type w l nf even odd gate body} {
    set fw [expr {double($w) / $nf}]
    set generator [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 lvt sky130_fd_pr__nfet_01v8_lvt} $type]
    place [device $generator w $fw l $l nf $nf topc 0 botc 1] $x $y
    set offset [expr {$type eq "p" ? 0.18 : 0.155}]
    set top [expr {$y + $fw / 2.0 + $offset}]
    set bottom [expr {$y - $fw / 2.0 + $offset}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x + [strip_x $l $nf $k]}]}
    set x0 [lindex $strips 0]

    if {$l < 0.3} {
        # Strips closer than two via pads: each leaves by a metal1 jog
        # outwards, the second one higher.
        set x1 [lindex $strips 1]
        rect metal1 [expr {$x0 - 0.35}] [expr {$top + 0.075}] [expr {$x0 + 0.115}] [expr {$top + 0.455}]
        rect metal1 [expr {$x0 - 0.115}] $top [expr {$x0 + 0.115}] [expr {$top + 0.455}]
        via via1 [expr {$x0 - 0.35}] [expr {$top + 0.265}]
        up [expr {$x0 - 0.35}] [expr {$top + 0.265}] $even
        rect metal1 [expr {$x1 - 0.115}] $top [expr {$x1 + 0.115}] [expr {$top + 0.99}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$top + 0.61}] [expr {$x1 + 0.35}] [expr {$top + 0.99}]
        via via1 [expr {$x1 + 0.35}] [expr {$top + 0.8}]
        up [expr {$x1 + 0.35}] [expr {$top + 0.8}] $odd
    } else {
        for {set k 0} {$k <= $nf} {incr k 2} {
            set xs [lindex $strips $k]
            rect metal1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$top + 0.39}]
        }
        if {$nf > 1} {
            rect metal1 [expr {$x0 - 0.115}] [expr {$top + 0.14}] \
                [expr {[lindex $strips [expr {2 * ($nf / 2)}]] + 0.115}] [expr {$top + 0.39}]
        }
        via via1 $x0 [expr {$top + 0.265}]
        up $x0 [expr {$top + 0.265}] $even
        for {set k 1} {$k <= $nf} {incr k 2} {
            via via1 [lindex $strips $k] [expr {$top - 0.3}]
            up [lindex $strips $k] [expr {$top - 0.3}] $odd
        }
    }

    # gate contacts joined, one drop from the middle finger
    set pad_top [expr {$bottom - ($type eq "p" ? 0.205 : 0.16)}]
    if {$nf > 1} {
        set pad [expr {($l - 0.04) / 2.0}]
        rect metal1 [expr {$x + [finger_x $l $nf 0] - $pad}] [expr {$pad_top - 0.23}] \
            [expr {$x + [finger_x $l $nf [expr {$nf - 1}]] + $pad}] $pad_top
    }
    set x_gate [expr {$x + [finger_x $l $nf [expr {$nf / 2}]]}]
    via via1 $x_gate [expr {$pad_top - 0.19}]
    down $x_gate [expr {$pad_top - 0.19}] $gate

    # guard ring, from its left side
    set x_ring [expr {$x0 - 0.57}]
    via mcon $x_ring $y
    via via1 $x_ring $y
    down $x_ring $y $body
}

proc draw_res {x y w l ends} {
    set nx [llength $ends]
    set name [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    place [device sky130_fd_pr__res_high_po_$name l $l nx $nx] $x $y
    set end [res_end $l]
    set first [expr {$x - ($nx - 1) / 2.0 * 0.83}]
    foreach pair $ends {
        lassign $pair top bottom
        via via1 $first [expr {$y + $end}]
        up $first [expr {$y + $end}] $top
        via via1 $first [expr {$y - $end}]
        down $first [expr {$y - $end}] $bottom
        set first [expr {$first + 0.83}]
    }
    set x_ring [expr {$x - (($nx - 1) * 0.83 + $w) / 2.0 - 0.565}]
    via mcon $x_ring $y
    via via1 $x_ring $y
    down $x_ring $y VSS
}

proc draw_serpentine {x y l nx first last} {
    place [device sky130_fd_pr__res_high_po_0p35 l $l nx $nx] $x $y
    set end [res_end $l]
    set x_first [expr {$x - ($nx - 1) / 2.0 * 0.83}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set xa [expr {$x_first + $k * 0.83}]
        set ye [expr {$k % 2 == 0 ? $y + $end : $y - $end}]
        hwire metal1 [expr {$xa - 0.125}] [expr {$xa + 0.955}] $ye 0.3
    }
    via via1 $x_first [expr {$y - $end}]
    down $x_first [expr {$y - $end}] $first

    # the first inner node is named, so that benches can hold it
    set x_label [expr {$x_first + 0.415}]
    box [expr {$x_label - 0.1}]um [expr {$y + $end - 0.1}]um [expr {$x_label + 0.1}]um [expr {$y + $end + 0.1}]um
    label kf1 FreeSans 0.1u 0 0 0 c metal1
    set x_last [expr {$x_first + ($nx - 1) * 0.83}]
    set y_last [expr {($nx - 1) % 2 == 0 ? $y + $end : $y - $end}]
    via via1 $x_last $y_last
    if {$y_last > $y} {up $x_last $y_last $last} else {down $x_last $y_last $last}
    set x_ring [expr {$x_first - 0.175 - 0.565}]
    via mcon $x_ring $y
    via via1 $x_ring $y
    down $x_ring $y VSS
}

# top plate up to its line, bottom plate down to VSS, both on metal4
proc draw_mim {x y size top bottom} {
    global drops
    place [device sky130_fd_pr__cap_mim_m3_1 w $size l $size] $x $y
    set h [expr {$size / 2.0}]
    lappend drops [list [expr {$x - 2.0}] [expr {$y + $h - 0.6}] $top up metal4]
    lappend drops [list [expr {$x + $h + 0.67}] [expr {$y - $h + 0.2}] $bottom down metal4]
}

# A row: items placed left to right from x_start, centred at y.
proc row {items x_start y_floor} {
    global gap track_pitch drops tracks
    set high 0
    set below {}
    set above {}
    foreach item $items {set high [expr {max($high, [lindex $item 3])}]}

    # placement along the row, then the nets above and below it
    set drops {}
    set placed {}
    set x $x_start
    foreach item $items {
        lassign $item kind data half
        set x [expr {$x + $half}]
        lappend placed [list $kind $data $x]
        set x [expr {$x + $half + $gap}]
    }
    set x_end $x
    foreach item $placed {
        lassign $item kind data
        item_drops $kind $data
    }
    foreach drop $drops {
        lassign $drop -- -- net dir
        if {$dir eq "up"} {
            if {$net ni $above} {lappend above $net}
        } else {
            if {$net ni $below} {lappend below $net}
        }
    }
    set y [expr {$y_floor + 0.25 + $track_pitch * ([llength $below] - 1) + 0.75 + $high}]

    # second pass draws
    set drops {}
    set span {}
    foreach item $placed {
        lassign $item kind data xc
        switch $kind {
            mos {draw_mos $xc $y {*}$data}
            res {draw_res $xc $y {*}$data}
            serpentine {draw_serpentine $xc $y {*}$data}
            mim {draw_mim $xc $y {*}$data}
        }
    }
    set heights {}
    foreach net $above k [lsearch -all $above *] {
        dict set heights up,$net [expr {$y + $high + 0.75 + $track_pitch * $k}]
    }
    foreach net $below k [lsearch -all $below *] {
        dict set heights down,$net [expr {$y - $high - 0.75 - $track_pitch * $k}]
    }
    foreach drop $drops {
        lassign $drop xd yd net dir layer
        set yt [dict get $heights $dir,$net]
        if {$layer eq "metal2"} {
            vwire metal2 $xd $yd $yt 0.4
            via via2 $xd $yt
        } else {
            vwire metal4 $xd $yd [expr {$yt + ($dir eq "up" ? 0.25 : -0.25)}] 0.5
            via via3 $xd $yt
        }
        dict lappend span $dir,$net $xd
    }
    dict for {key xs} $span {
        lassign [split $key ,] dir net
        set xs [lsort -real $xs]
        lappend tracks [list $net [dict get $heights $key] [lindex $xs 0] [lindex $xs end]]
    }
    if {[lindex $items 0 0] eq "mos" && [lindex $items 0 1 0] eq "p"} {
        rect nwell [expr {$x_start - 0.18}] [expr {$y - $high - 0.18}] [expr {$x_end - $gap + 0.18}] [expr {$y + $high + 0.18}]
    }
    return [expr {$y + $high + 0.75 + $track_pitch * max([llength $above] - 1, 0) + 0.25 + 0.6}]
}

# the nets that an item takes above and below its row, without drawing it
proc item_drops {kind data} {
    switch $kind {
        mos {
            lassign $data type w l nf even odd gate body
            up 0 0 $even
            up 0 0 $odd
            down 0 0 $gate
            down 0 0 $body
        }
        res {
            foreach pair [lindex $data 2] {
                up 0 0 [lindex $pair 0]
                down 0 0 [lindex $pair 1]
            }
            down 0 0 VSS
        }
        serpentine {
            lassign $data l nx first last
            down 0 0 $first
            if {($nx - 1) % 2 == 0} {up 0 0 $last} else {down 0 0 $last}
            down 0 0 VSS
        }
        mim {
            up 0 0 [lindex $data 1]
            down 0 0 [lindex $data 2]
        }
    }
}

# ROWS
# From the bottom: the decoupling capacitors, the resistors with the
# power-down switches apart, the VBK array, the NMOS mirrors and replicas,
# the delta-V_GS pair, and the PMOS row under the top edge.

set x0 44.0
set y 0.0

# CAPACITORS
set y [row [list \
    [mim 25 VCM VSS] [space 1.5] [mim 20 VBCM VSS] [space 1.5] [mim 20 VBM VSS] [space 1.5] \
    [mim 20 VB_LOWER VSS] [space 1.5] [mim 20 VB_UPPER VSS] [space 1.5] [mim 20 VBS VSS]] $x0 $y]

# RESISTORS AND POWER-DOWN SWITCHES
# XRKF as nine units of 43.03 um, the unit length set so that the nine
# heads leave the feed at 394 kOhm at tt.
set switches {
    {IREF PD} {VBN PD} {VBM PD} {VBCN PD} {VBCR PD} {VBCM PD} {VCM PD}
    {VB_LOWER PD} {VB_UPPER PD} {npa PD} {nsk PD} {VBK PD} {VBS PD}
}
set items [list \
    [resistor 0.35 1.4 {{VBN IREF}}] \
    [resistor 0.35 22 {{VBCR gr}}] \
    [resistor 0.35 8 {{yn xn}}] \
    [resistor 0.35 8.8 {{VBCN gn}}] \
    [resistor 0.35 10.5 {{ym xm}}] \
    [resistor 0.35 15.2 {{VCM ncm} {VCM ncm} {VCM ncm}}] \
    [resistor 0.35 12.6 {{nlr VSS} {nlr VSS}}] \
    [resistor 0.35 30.5 {{nur VSS} {nur VSS}}] \
    [resistor 1.41 10 {{nsb VSS}}] \
    [resistor 1.41 47.6 {{ns xs}}] \
    [serpentine 43.03 9 VB_LOWER VBK] \
    [space 4] [dummy n 1 0.5]]
foreach pair $switches {
    lassign $pair drain gate
    lappend items [mos n 1 0.5 1 $drain VSS $gate VSS]
}
lappend items [mos n 0.42 0.15 1 pdb VSS PD VSS] [dummy n 1 0.5]
set y [row $items $x0 $y]

# VBK ARRAY
# 64 diode units (K), 40 for the VB_LOWER top-up (L) and 32 for VB_UPPER (U),
# W 1 L 4 like the knob units. Units pair on a shared drain, and each of six
# rows holds 11 or 12 pairs between a dummy finger at either end. The order
# is symmetric about the centre of the array.
set pairs {
    {K L U K L K U K L K U}
    {K L K U L K K L U K L}
    {K U K L K U K L K U L K}
    {K L U K L K U K L K U K}
    {L K U L K K L U K L K}
    {U K L K U K L K U L K}
}
set unit_drain {K VBK L ktl U ktu}

proc unit_array {pattern x y_floor} {
    global unit_drain gap track_pitch drops tracks
    set nf [expr {2 * [llength $pattern] + 2}]
    set strips [list VSS]
    set gates [list VSS]
    foreach unit $pattern {
        lappend strips VSS [dict get $unit_drain $unit]
        lappend gates VBK VBK
    }
    lappend strips VSS VSS
    lappend gates VSS
    set half [expr {($nf * 4.29 + 0.29) / 2.0 + 0.51}]
    set high [expr {0.5 + 0.715}]
    set y [expr {$y_floor + 0.25 + 0.75 + $high}]
    set xc [expr {$x + $half}]
    place [device sky130_fd_pr__nfet_01v8 w 1 l 4 nf $nf topc 0 botc 1] $xc $y
    set top [expr {$y + 0.5 + 0.155}]
    set bottom [expr {$y - 0.5 + 0.155}]
    set spans {}
    # drains up, VSS strips down through the gap between gate contacts
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$xc + [strip_x 4 $nf $k]}]
        via via1 $xs [expr {$top - 0.3}]
        set net [lindex $strips $k]
        dict lappend spans $net $xs
        if {$net eq "VSS"} {
            lappend drops [list $xs [expr {$top - 0.3}] VSS down metal2]
        } else {
            lappend drops [list $xs [expr {$top - 0.3}] $net up metal2]
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$xc + [finger_x 4 $nf $k]}]
        via via1 $xg [expr {$bottom - 0.35}]
        set net [lindex $gates $k]
        lappend drops [list $xg [expr {$bottom - 0.35}] $net [expr {$net eq "VSS" ? "down" : "up"}] metal2]
    }
    set x_ring [expr {$xc + [strip_x 4 $nf 0] - 0.57}]
    via mcon $x_ring $y
    via via1 $x_ring $y
    lappend drops [list $x_ring $y VSS down metal2]

    set heights [dict create up,VBK [expr {$y + $high + 0.75}] up,ktl [expr {$y + $high + 1.65}] \
                     up,ktu [expr {$y + $high + 2.55}] down,VSS [expr {$y - $high - 0.75}]]
    set span {}
    foreach drop $drops {
        lassign $drop xd yd net dir
        set yt [dict get $heights $dir,$net]
        vwire metal2 $xd $yd $yt 0.4
        via via2 $xd $yt
        dict lappend span $dir,$net $xd
    }
    set drops {}
    dict for {key xs} $span {
        lassign [split $key ,] dir net
        set xs [lsort -real $xs]
        lappend tracks [list $net [dict get $heights $key] [lindex $xs 0] [lindex $xs end]]
    }
    return [expr {$y + $high + 2.55 + 0.25 + 0.6}]
}

set drops {}
foreach pattern $pairs {
    set y [unit_array $pattern $x0 $y]
}

# REFERENCE, VBCM AND VBS
# XM0 with XM1, its cascode XMC0 and the VBCR replica stack on XMRB, then the
# offset sink's diode. Beside them the VBCM stack and the VBS stack on either
# side of the VBM diode, whose mirrors XMMB and XMSB are their bottom devices.
set items [list \
    [dummy n 4 1] \
    [mos n 4 1 1 VSS npd IREF VSS] \
    [mos n 4 1 1 VSS nref IREF VSS] \
    [mos n 4 1 1 nref IREF VBCR VSS] \
    [mos n 3.6 1 1 VSS yr VBN VSS] \
    [mos n 2.2 1 1 yr gr gr VSS] \
    [mos n 2 1 1 VSS gr nsk VSS] \
    [mos n 2 1 1 VSS nsk nsk VSS] \
    [dummy n 2 1] [space 3] [dummy n 11 0.15]]
for {set k 0} {$k < 3} {incr k} {lappend items [mos n 11 0.15 1 VBCM ym VBCM VSS]}
lappend items \
    [mos n 7.2 1 1 VSS xm VBM VSS] \
    [mos n 4 1 1 VSS VBM VBM VSS] \
    [mos n 10.8 1 1 VSS xs VBM VSS] \
    [mos lvt 4 0.18 1 VBS ns VBS VSS] \
    [dummy lvt 4 0.18]
set y [row $items $x0 $y]

# the 24 XMNB units in two rows of twelve fingers
foreach k {0 1} {
    set y [row [list \
        [dummy n 1 6] \
        [mos n 12 6 12 VSS xn VBN VSS] \
        [dummy n 1 6]] $x0 $y]
}

# CASCODE REPLICAS
# Each line's stack in a group of its own: the VBCN diode's eleven units over
# XMNB with its offset sink, the port line replicas, and VCM's three.
set items [list [dummy n 4 0.5]]
for {set k 0} {$k < 11} {incr k} {lappend items [mos n 4 0.5 1 yn gn gn VSS]}
lappend items [mos n 3.6 1 1 VSS gn nsk VSS] [dummy n 3.6 1] [space 3] [dummy n 4 0.5] \
    [mos n 4 0.5 1 nlr VB_LOWER VB_LOWER VSS] [mos n 4 0.5 1 nlr VB_LOWER VB_LOWER VSS] \
    [mos n 8 0.5 2 nur VB_UPPER VB_UPPER VSS] [mos n 8 0.5 2 nur VB_UPPER VB_UPPER VSS] \
    [dummy n 4 0.5] [space 3] [dummy n 9 0.5]
for {set k 0} {$k < 3} {incr k} {lappend items [mos n 9 0.5 1 VSS ncm ncm VSS]}
lappend items [dummy n 9 0.5]
set y [row $items $x0 $y]

# DELTA-V_GS PAIR
# units of five fingers, MA's two placed symmetrically among MB's sixteen
set items [list [dummy n 25 0.5 5]]
foreach unit {B B B B A B B B B B B B B A B B B B} {
    if {$unit eq "A"} {
        lappend items [mos n 25 0.5 5 VSS npa npa VSS]
    } else {
        lappend items [mos n 25 0.5 5 nsb nptp npa VSS]
    }
}
lappend items [dummy n 25 0.5 5]
set y [row $items $x0 $y]

# PMOS DISTRIBUTION, TOP-UP MIRRORS AND THE PD INVERTER
# The distribution is one group of single fingers of W 8 and W 4 (XMPKF W 1),
# the devices of several fingers split evenly about its centre. The top-up
# mirrors and the PD inverter's devices follow as groups of their own.
set side {XMP3 XMP2 XMP4}
set middle {XMPS XMP5 XMPNF XMPMF XMPRF XMP0 XMPS XMP2 XMPKF XMPT XMPRO XMPNO XMPK XMP6 XMPS}
set units {
    XMP0 {npd npd} XMPT {nptp nptp} XMP2 {VCM npd} XMP3 {VB_LOWER nptp} XMP4 {VB_UPPER nptp}
    XMP5 {npa npd} XMP6 {VBM nptp} XMPMF {VBCM nptp} XMPNO {VBCN nptp} XMPS {VBS nptp}
    XMPNF {gn npd} XMPRF {gr npd} XMPRO {VBCR nptp} XMPK {nsk nptp} XMPKF {VBK npd}
}
set width {XMP0 8 XMPT 8 XMP2 8 XMP3 8 XMP4 8 XMP5 8 XMP6 8 XMPMF 8 XMPNO 8 XMPKF 1}
set items [list [dummy p 8 1]]
foreach name [concat $side $middle [lreverse $side]] {
    lassign [dict get $units $name] drain gate
    set w [expr {[dict exists $width $name] ? [dict get $width $name] : 4}]
    lappend items [mos p $w 1 1 VDD $drain $gate VDD]
}
lappend items [dummy p 8 1] [space 4] \
    [dummy p 16 2] \
    [mos p 16 2 1 VDD VB_LOWER ktl VDD] \
    [mos p 16 2 1 VDD ktl ktl VDD] \
    [mos p 16 2 1 VDD VB_LOWER ktl VDD] \
    [mos p 16 2 1 VDD VB_UPPER ktu VDD] \
    [mos p 16 2 1 VDD ktu ktu VDD] \
    [mos p 16 2 1 VDD VB_UPPER ktu VDD] \
    [dummy p 16 2] \
    [space 6] \
    [dummy p 1 0.5] \
    [mos p 1 0.5 1 VDD npd pdb VDD] \
    [mos p 1 0.5 1 VDD nptp pdb VDD] \
    [mos p 1 0.15 1 VDD pdb PD VDD] \
    [dummy p 1 0.5]
set y [row $items $x0 [expr {$y + 1.0}]]
set y_top [expr {$y + 1.0}]

# TRUNKS AND PORTS
# A net gets a trunk when it has more than one track or a port. Ports leave
# on metal4: IREF and PD at the bottom edge, every other at the top.
set ports {IREF PD VBN VBCN VBM VBCM VCM VB_LOWER VB_UPPER VBK VBS VDD VSS}
set count {}
foreach track $tracks {dict incr count [lindex $track 0]}
set trunks $ports
dict for {net n} $count {
    if {$n > 1 && $net ni $trunks} {lappend trunks $net}
}
set x_trunk {}
foreach net $trunks k [lsearch -all $trunks *] {
    dict set x_trunk $net [expr {2.0 + $trunk_pitch * $k}]
}
set y_bottom -2.0
foreach track $tracks {
    lassign $track net yt xa xb
    if {[dict exists $x_trunk $net]} {
        set xt [dict get $x_trunk $net]
        hwire metal3 [expr {$xt - 0.25}] [expr {$xb + 0.25}] $yt 0.5
        via via3 $xt $yt
        dict lappend trunk_ys $net $yt
    } else {
        hwire metal3 [expr {$xa - 0.25}] [expr {$xb + 0.25}] $yt 0.5
    }
}
dict for {net ys} $trunk_ys {
    set ys [lsort -real $ys]
    set low [expr {[lindex $ys 0] - 0.25}]
    set high [expr {[lindex $ys end] + 0.25}]
    if {$net in {IREF PD}} {set low $y_bottom}
    if {$net in $ports && $net ni {IREF PD}} {set high $y_top}
    vwire metal4 [dict get $x_trunk $net] $low $high 0.5
}
foreach net $ports number [lsearch -all $ports *] {
    set edge [expr {$net in {IREF PD} ? $y_bottom + 0.2 : $y_top - 0.2}]
    pin $net [expr {$number + 1}] [dict get $x_trunk $net] $edge metal4
}

finish_layout bias
