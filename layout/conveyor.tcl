# conveyor cell: two rows of generated devices with a channel of metal3 net tracks each
#
# nmos row at the bottom, pmos row above the channels, mim capacitors in columns left of
# both rows, over no device. Every terminal rises (nmos) or drops (pmos) on metal2 to its
# own net's track, and the capacitor plates reach the pmos channel on metal4. X, Xsense and Z take two cuts in every via but the gate contacts of m2.
# Matching groups, dummies at both ends:
#   m1/m2 in units of 10 um, common centroid ABBAABBA
#   m7/m8 in units of four fingers, and m5/m6 in single units, both ABBAABBA
#   ml1/ml2 ABBA, and the pmos sources (msb, mia, mfb, mfp, mtb) as one array SIFPIFTTFIPFIS

namespace eval conveyor {
    variable grid 0.005
    variable tracks {}
    variable risers {}
    variable drops {}
    variable pins {}
}

proc conveyor::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

proc conveyor::rect {layer x1 y1 x2 y2} {
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [format %.3fum [snap $value]]
    }
    box {*}$coordinates
    paint $layer
}

# rectangles of a generated cell, by layer, in the cell's own microns
proc conveyor::shapes {def} {
    variable known
    if {[info exists known($def)]} { return $known($def) }
    writeall force $def
    set channel [open $def.mag]
    set text [read $channel]
    close $channel
    set layer ""
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    set known($def) $result
}

proc conveyor::bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

# a generated device with its fixed box's lower left corner at x y; returns its origin.
# Each kind is generated once in a scratch cell and then placed by its origin, because
# gencell's own placement does not keep that corner at the box.
proc conveyor::place {name generator x y parameters} {
    variable made
    variable cell
    set key [list $generator {*}$parameters]
    if {![info exists made($key)]} {
        load conveyor_scratch
        box 0um 0um 0um 0um
        magic::gencell sky130::$generator scratch[array size made] {*}$parameters
        select cell scratch[array size made]
        set made($key) [instance list celldef]
        select clear
        load $cell
    }
    set def $made($key)
    lassign [cellname property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    set ox [snap [expr {$x - $fx1}]]
    set oy [snap [expr {$y - $fy1}]]
    getcell $def child 0 0 parent $ox $oy
    identify $name
    select clear
    list $def $ox $oy [expr {$fx2 - $fx1}] [expr {$fy2 - $fy1}]
}

# the generated guard ring lies 0.085 um outside the fixed bounding box, so a device is
# placed that far in to start its ring at x; returns the origin and the ring's width
proc conveyor::align {layers ox x} {
    lassign [bounds [dict get $layers locali]] rx1 - rx2 -
    if {abs($ox + $rx1 - $x) > 0.001} {
        error "guard ring at [expr {$ox + $rx1}] where [format %.3f $x] was meant"
    }
    list $ox [expr {$rx2 - $rx1}]
}

# a vertical metal2 line from a metal1 pad at y1 to the track of its net
proc conveyor::riser {net x y1 {start metal1}} {
    variable risers
    variable side
    dict lappend risers $side [list $net $x $y1 $start]
}

# one mos: place it, join its gates, and raise every terminal
# terms is {drain gate source body}; direction 1 rises, -1 drops
proc conveyor::mos {name generator w l nf terms direction x y} {
    if {$direction > 0} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    lassign [place $name $generator [expr {$x + 0.085}] $y [list w $w l $l nf $nf guard 1 {*}$contacts]] def ox oy width height
    set layers [shapes $def]
    lassign [align $layers $ox $x] ox width
    lassign $terms drain gate source body
    set pitch [expr {$l + 0.29}]
    set metal [concat [dict get $layers metal1] [dict get $layers viali]]

    # source and drain stripes alternate from the left
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set centre [expr {($k - $nf / 2.0) * $pitch}]
        set own {}
        foreach rect $metal {
            lassign $rect a b c d
            if {$a >= $centre - 0.13 && $c <= $centre + 0.13 && $d - $b > 0.02} {
                lappend own $rect
            }
        }
        lassign [bounds $own] - low - high
        lappend stripes [list $centre $low $high]
    }

    # gate contacts on the channel side of the diffusion
    set gates {}
    foreach rect $metal {
        lassign $rect a b c d
        set inside 0
        for {set k 0} {$k < $nf} {incr k} {
            set left [expr {($k - $nf / 2.0) * $pitch + 0.13}]
            if {$a >= $left && $c <= $left + $pitch - 0.26} { set inside 1 }
        }
        if {$inside} { lappend gates $rect }
    }
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    lassign [bounds [dict get $layers locali]] rx1 ry1 rx2 ry2

    set first [lindex $stripes 0 0]
    set last [lindex $stripes end 0]
    set gatex [expr {$first - 0.5}]
    set ringx [expr {$last + 0.5}]

    # gate bar across every finger and out to the gate riser
    rect metal1 [expr {$ox + $gatex - 0.16}] [expr {$oy + $gy1}] [expr {$ox + $gx2}] [expr {$oy + $gy2}]
    set gatey [expr {$oy + ($gy1 + $gy2) / 2}]
    riser $gate [expr {$ox + $gatex}] $gatey

    # stripes
    for {set index 0} {$index <= $nf} {incr index} {
        lassign [lindex $stripes $index] centre low high
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        set end [expr {$direction > 0 ? $high - 0.16 : $low + 0.16}]
        riser $net [expr {$ox + $centre}] [expr {$oy + $end}] stripe
    }

    # body tie on the ring band
    if {$direction > 0} {
        set bandy [expr {$ry2 - 0.085}]
    } else {
        set bandy [expr {$ry1 + 0.085}]
    }
    rect viali [expr {$ox + $ringx - 0.085}] [expr {$oy + $bandy - 0.085}] [expr {$ox + $ringx + 0.085}] [expr {$oy + $bandy + 0.085}]
    rect metal1 [expr {$ox + $ringx - 0.18}] [expr {$oy + $bandy - 0.18}] [expr {$ox + $ringx + 0.18}] [expr {$oy + $bandy + 0.18}]
    riser $body [expr {$ox + $ringx}] [expr {$oy + $bandy}]
    return [list $width $height]
}

# one high-resistance poly resistor, standing, terminals top and bottom
proc conveyor::resistor {name l terms direction x y} {
    lassign [place $name sky130_fd_pr__res_high_po_0p35 [expr {$x + 0.085}] $y [list w 0.35 l $l guard 1]] def ox oy width height
    set layers [shapes $def]
    lassign [align $layers $ox $x] ox width
    lassign $terms top bottom body
    set upper {}
    set lower {}
    foreach rect [concat [dict get $layers metal1] [dict get $layers viali]] {
        if {[lindex $rect 1] > 0} { lappend upper $rect } else { lappend lower $rect }
    }
    lassign [bounds $upper] - uy1 - uy2
    lassign [bounds $lower] - ly1 - ly2
    lassign [bounds [dict get $layers locali]] rx1 ry1 rx2 ry2

    # the far terminal jogs aside so that its riser passes the body
    if {$direction > 0} {
        set near [list $top [expr {$uy2 - 0.16}]]
        set far [list $bottom [expr {$ly1 + 0.16}]]
        set bandy [expr {$ry2 - 0.085}]
    } else {
        set near [list $bottom [expr {$ly1 + 0.16}]]
        set far [list $top [expr {$uy2 - 0.16}]]
        set bandy [expr {$ry1 + 0.085}]
    }
    riser [lindex $near 0] $ox [expr {$oy + [lindex $near 1]}]
    set fary [expr {$oy + [lindex $far 1]}]
    rect via1 [expr {$ox - 0.16}] [expr {$fary - 0.16}] [expr {$ox + 0.16}] [expr {$fary + 0.16}]
    rect metal2 [expr {$ox - 0.16}] [expr {$fary - 0.16}] [expr {$ox + 0.76}] [expr {$fary + 0.16}]
    riser [lindex $far 0] [expr {$ox + 0.6}] $fary metal2

    rect viali [expr {$ox - 0.685}] [expr {$oy + $bandy - 0.085}] [expr {$ox - 0.515}] [expr {$oy + $bandy + 0.085}]
    rect metal1 [expr {$ox - 0.78}] [expr {$oy + $bandy - 0.18}] [expr {$ox - 0.42}] [expr {$oy + $bandy + 0.18}]
    riser $body [expr {$ox - 0.6}] [expr {$oy + $bandy}]
    return [list $width $height]
}

# one mim capacitor; its plates drop on metal4 to their tracks
proc conveyor::capacitor {name size terms x y {reach down}} {
    variable drops
    lassign [place $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $size l $size]] def ox oy width height
    set layers [shapes $def]
    lassign $terms top bottom
    set plates {}
    set strips {}
    foreach rect [concat [dict get $layers metal4] [dict get $layers via3]] {
        if {[lindex $rect 0] > $size / 2.0} { lappend strips $rect } else { lappend plates $rect }
    }
    lassign [bounds $plates] px1 py1 px2 py2
    lassign [bounds $strips] sx1 sy1 sx2 sy2
    if {$reach eq "down"} {
        lappend drops [list $top [expr {$ox + $px1 + 1.0}] [expr {$oy + $py1}]]
        lappend drops [list $bottom [expr {$ox + ($sx1 + $sx2) / 2}] [expr {$oy + $sy1}]]
    } else {
        lappend drops [list $top [expr {$ox + $px1 + 1.0}] [expr {$oy + $py2}]]
        lappend drops [list $bottom [expr {$ox + ($sx1 + $sx2) / 2}] [expr {$oy + $sy2}]]
    }
    return [list $width $height]
}

# the via2 pad of a riser on its track: one cut, or two on whichever side no riser of
# another net passes
proc conveyor::pad {side net x ty double} {
    variable risers
    variable tracks
    if {!$double} {
        return [list [expr {$x - 0.2}] [expr {$x + 0.2}]]
    }
    set clear {right 1 left 1}
    foreach riser [dict get $risers $side] {
        lassign $riser other ox oy
        if {$other eq $net} continue
        set oty [dict get $tracks $side $other]
        if {$ty < min($oy, $oty) - 0.2 || $ty > max($oy, $oty) + 0.2} continue
        if {$ox > $x && $ox < $x + 0.84} { dict set clear right 0 }
        if {$ox < $x && $ox > $x - 0.84} { dict set clear left 0 }
    }
    if {[dict get $clear right]} {
        return [list [expr {$x - 0.2}] [expr {$x + 0.6}]]
    }
    if {[dict get $clear left]} {
        return [list [expr {$x - 0.6}] [expr {$x + 0.2}]]
    }
    error "no room for a second via2 cut on $net at x = $x"
}

# one channel: the risers of one row and the drops onto it, then its tracks
proc conveyor::channel {side order bottom ports left right} {
    variable risers
    variable drops
    variable tracks
    set reach [dict create]
    set pads [dict create]
    set y [expr {$bottom + 0.4}]
    foreach net $order {
        dict set tracks $side $net $y
        set y [expr {$y + 0.8}]
    }
    variable straps
    foreach riser [dict get $risers $side] {
        lassign $riser net x y1 start
        if {![dict exists $tracks $side $net]} { error "no track for net $net" }
        set ty [dict get $tracks $side $net]
        set double [expr {[lsearch $straps $net] >= 0}]
        if {$start ne "metal2"} {
            if {$double && $start eq "stripe"} {
                # two cuts along the stripe, on the device side of the pad
                set y2 [expr {$side eq "n" ? $y1 - 0.32 : $y1 + 0.32}]
                rect via1 [expr {$x - 0.16}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.16}] [expr {max($y1, $y2) + 0.16}]
            } else {
                rect via1 [expr {$x - 0.16}] [expr {$y1 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
            }
        }
        rect metal2 [expr {$x - 0.1}] [expr {min($y1, $ty)}] [expr {$x + 0.1}] [expr {max($y1, $ty)}]
        lassign [pad $side $net $x $ty $double] x1 x2
        rect via2 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        dict lappend reach $net $x
        dict lappend pads $net $x
    }
    if {$side eq "p"} {
        foreach drop $drops {
            lassign $drop net x y1
            set ty [dict get $tracks $side $net]
            set half [expr {[lsearch $straps $net] >= 0 ? 0.4 : 0.2}]
            rect metal4 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] $y1
            rect via3 [expr {$x - $half}] [expr {$ty - 0.2}] [expr {$x + $half}] [expr {$ty + 0.2}]
            dict lappend reach $net $x
        }
    }

    # neighbouring pads of one net are joined, since a gap between them would be too narrow
    dict for {net xs} $pads {
        set ty [dict get $tracks $side $net]
        set xs [lsort -real $xs]
        set close [expr {[lsearch $straps $net] >= 0 ? 1.4 : 0.8}]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < $close} {
                rect metal2 $a [expr {$ty - 0.2}] $b [expr {$ty + 0.2}]
            }
        }
    }

    # tracks reach the links on the left, and ports reach both edges
    dict for {net y} [dict get $tracks $side] {
        set xs [lsort -real [dict get $reach $net]]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        if {[lsearch $ports $net] >= 0} {
            set x1 $left
            set x2 $right
        }
        dict set reach $net [list $x1 $x2]
        rect metal3 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
    return [list [expr {$y + 0.4}] $reach]
}

# metal4 links between the two channels for nets that both rows use, left of the rows
proc conveyor::links {reachn reachp x} {
    variable tracks
    variable straps
    set shared {}
    dict for {net y} [dict get $tracks n] {
        if {[dict exists $tracks p $net]} { lappend shared $net }
    }
    foreach net $shared {
        set x [expr {$x - 1.0}]
        set yn [dict get $tracks n $net]
        set yp [dict get $tracks p $net]
        set half [expr {[lsearch $straps $net] >= 0 ? 0.4 : 0.2}]
        foreach {y reach} [list $yn [dict get $reachn $net] $yp [dict get $reachp $net]] {
            lassign $reach x1 x2
            if {$x1 > $x - 0.3} {
                rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
            }
            rect via3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
        }
        rect metal4 [expr {$x - 0.25}] [expr {$yn - 0.2}] [expr {$x + 0.25}] [expr {$yp + 0.2}]
    }
    return [expr {$x - 1.0}]
}

# a row of devices from x, each entry {kind name ...}; returns the right edge and the height
proc conveyor::row {entries direction x y gap} {
    variable side [expr {$direction > 0 ? "n" : "p"}]
    set height 0
    foreach entry $entries {
        lassign $entry kind name
        switch $kind {
            mos {
                lassign $entry - - generator w l nf terms
                lassign [mos $name $generator $w $l $nf $terms $direction $x $y] width h
            }
            res {
                lassign $entry - - l terms
                lassign [resistor $name $l $terms $direction $x $y] width h
            }
            gap {
                set width [lindex $entry 1]
                set h 0
            }
        }
        set x [expr {$x + $width + $gap}]
        set height [expr {max($height, $h)}]
    }
    list $x $height
}

# a matched group: units of two devices in the order given, dummies at both ends
proc conveyor::group {generator w l pattern devices dummy {nf 1}} {
    set entries {}
    set count [dict create]
    lappend entries [list mos dummy[incr conveyor::dummies] $generator $w $l 1 $dummy]
    foreach letter [split $pattern ""] {
        lassign [dict get $devices $letter] name terms
        dict incr count $letter
        lappend entries [list mos $name[dict get $count $letter] $generator $w $l $nf $terms]
    }
    lappend entries [list mos dummy[incr conveyor::dummies] $generator $w $l 1 $dummy]
    return $entries
}

proc conveyor::draw {} {
    variable risers [dict create n {} p {}]
    variable drops {}
    variable dummies 0
    variable cell conveyor
    variable straps {X Xsense Z}
    units microns
    load conveyor
    set nfet sky130_fd_pr__nfet_01v8
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set pfet sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set ground {VSS VSS VSS VSS}
    set supply {VDDA VDDA VDDA VDDA}

    # capacitors in columns left of both rows, two to a column, so that no plate lies over a
    # device
    set column 34.4
    set columns 6
    set start [expr {$columns * $column}]

    # nmos row
    set nmos [concat \
        [group $lvt 10 3 ABBAABBA {A {m1 {drain1 Y tail VSS}} B {m2 {drain2 Xsense tail VSS}}} $ground] \
        [list {gap 1} \
            [list mos mt1 $nfet 8 2 1 {sink1 tailbias VSS VSS}] \
            [list mos mtc1 $lvt 10 1 2 {tail tailbias sink1 VSS}] \
            [list mos mt2 $nfet 8 2 1 {sink2 tailbias VSS VSS}] \
            [list mos mtc2 $lvt 10 1 2 {tail tailbias sink2 VSS}] \
            [list mos mt3 $nfet 8 2 1 {sink3 tailbias VSS VSS}] \
            [list mos mtc3 $lvt 10 1 2 {follow tailbias sink3 VSS}] \
            [list mos mtr $nfet 8 2 1 {replica tailbias VSS VSS}] \
            [list mos mtd $lvt 10 1 2 {tailbias tailbias replica VSS}] \
            [list mos mt4 $nfet 8 2 1 {sink4 tailbias VSS VSS}] \
            [list mos mtc4 $lvt 10 1 2 {follow tailbias sink4 VSS}] \
            [list mos mf $lvt 10 3 4 {VDDA Y follow VSS}] \
            [list mos m3 $lvt 10 0.5 1 {mirror shield drain1 VSS}] \
            [list mos m4 $lvt 10 0.5 1 {amp shield drain2 VSS}] \
            [list mos msd $lvt 10 0.5 1 {shield shield shift VSS}] \
            [list mos mid $nfet 4 2 1 {gate NB VSS VSS}] {gap 1}] \
        [group $nfet 5 1 ABBAABBA {A {m7 {drain7 gate VSS VSS}} B {m8 {drain8 gate VSS VSS}}} $ground 4] \
        [list {gap 1}] \
        [group $lvt 5 1 ABBAABBA {A {m5 {X NCAS drain7 VSS}} B {m6 {ZS NCAS drain8 VSS}}} $ground] \
        [list {gap 1} \
            {res rsa 9.575 {shift rsmid VSS}} \
            {res rsb 9.575 {rsmid follow VSS}} \
            {res rz 9.09 {amp lag VSS}} \
            {res rc 5.8 {gate miller VSS}}]]
    lassign [row $nmos 1 $start 0 0.6] nright nheight

    # two channels, the pmos row and the capacitors above them
    # X is the force track (m5 and mic) and Xsense the sense track (m2's gate); the core
    # joins them on RX's end pad only
    # quiet lines part X from Y and the shield line in the nmos channel and from ZS in the
    # pmos channel, since their coupling to X closes a loop around M2 through CO; Z and PCAS
    # stay at the heights that the core's Z pads are drawn against
    set ordern {VSS NB NCAS tail sink1 sink2 replica tailbias follow drain1 drain2 Y sink3 X
        Xsense sink4 shield shift rsmid mirror amp lag gate miller drain7 drain8 ZS VDDA}
    set orderp {X mirror Z PCAS ZS amp gate lag miller shield tailbias drain1 source fold PPED PB PBC
        VDDA VSS}
    set bottomn [expr {$nheight + 1.0}]
    set bottomp [expr {$bottomn + 0.8 * [llength $ordern] + 1.6}]
    set pbottom [expr {$bottomp + 0.8 * [llength $orderp] + 1.6}]

    set pmos [concat \
        [group $pfet 8 2 SIFPIFTTFIPFIS {S {msb {shield PB VDDA VDDA}} I {mia {source PB VDDA VDDA}}
            F {mfb {fold PB VDDA VDDA}} P {mfp {fold PPED VDDA VDDA}} T {mtb {tailbias PB VDDA VDDA}}} $supply] \
        [list {gap 1.4} \
            [list mos mic $pfet 8 1 4 {X PBC source VDDA}] {gap 1.4} \
            [list mos mfc1 $pfet 8 1 2 {ZS PBC fold VDDA}] {gap 1.4} \
            [list mos mfc2 $pfet 8 1 2 {ZS PBC fold VDDA}] {gap 1.4} \
            [list mos mfc3 $pfet 8 1 2 {ZS PBC fold VDDA}] {gap 1.4}] \
        [group $plvt 5 2 ABBA {A {ml1 {mirror mirror VDDA VDDA}} B {ml2 {amp mirror VDDA VDDA}}} $supply] \
        [list {gap 1.4} \
            [list mos m9 $plvt 5 2 2 {gate amp VDDA VDDA}] {gap 2.0} \
            [list mos m10 $plvt 4 1 1 {Z PCAS ZS ZS}]]]
    lassign [row $pmos -1 $start $pbottom 0.3] pright pheight

    # the outer capacitor CO has X on its top plate and drain1 below, CZ has VDDA below but
    # for the third column on VSS
    # the two caps of a column drop their lower plates at the same x, so a column takes one net
    set left {cz1 cz2 cz3 cz4 cz5 cz6 co1 co2 co3 co4 cc}
    set index 0
    foreach name $left {
        set size [expr {$name eq "cc" ? 24 : 30}]
        switch -glob $name {
            cz5 - cz6 { set terms {lag VSS} }
            cz* { set terms {lag VDDA} }
            co* { set terms {X drain1} }
            cc { set terms {miller X} }
        }
        set x [expr {($index / 2) * $column}]
        if {$index % 2 == 0} {
            capacitor $name $size $terms $x $pbottom down
        } else {
            capacitor $name $size $terms $x [expr {$bottomn - 1.5 - $size - 0.4}] up
        }
        incr index
    }
    # tracks, and the links between the channels left of the rows
    set shared 0
    foreach net $ordern {
        if {[lsearch $orderp $net] >= 0} { incr shared }
    }
    set right [expr {max($nright, $pright) + 1.0}]
    set left [expr {-1.5 - 1.0 * $shared}]
    variable tracks [dict create]
    lassign [channel n $ordern $bottomn {Y X Xsense ZS VSS NB NCAS} $left $right] - reachn
    lassign [channel p $orderp $bottomp {Z VDDA PB PCAS PBC PPED} $left $right] - reachp
    links $reachn $reachp -0.5
    variable pins [dict create left $left right $right tracks $tracks]
    save conveyor
    return $pins
}
