# resistor array of the core with the ladders' switches, drawn as the cell core_resistors
#
# Matching: RX sits in a band at the centre of the array, between two blocks of four
# rows. In the upper block ladder P takes the even columns and ladder N the odd ones,
# in the lower block the other way round, so every row reads P N P N and the blocks
# form a checkerboard. Each ladder leaves one spare unit at its Z end and one at its
# VSS end, placed point-symmetrically about the centre, so RX, P and N share one
# centroid. Ladder N and its switches are the mirror image of ladder P and its switches.
# Spares, edge columns and the two units beside RX are dummies tied to VSS. Every contact
# on the path of RX and of the ladders has two cuts or more.

namespace eval resistors {
    variable grid 0.005
    variable across 1.89
    variable along 6.37
    variable side 1
    variable made
    variable pins {}
    variable levels {-33.6 -34.4 -35.2 -36.0 -36.8}
    variable rows {switch -46.49 balance -57.055 pullup -60.255 pulldown -65.735}

    # end pads: RX's on the lower pad of column 14, each ladder's Z end on the upper pad of
    # column 0 in the top row; the force part of the pad and the sense line beside the body
    variable ends {
        rx {column 14 force {-2.895 -1.75} sense -1.15}
        z {column 0 force {29.45 30.63} sense 28.85}
    }
}

proc resistors::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

# rectangle in um, mirrored about the axis while side is -1
proc resistors::rect {layer x1 y1 x2 y2} {
    variable side
    if {$side < 0} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    set corners {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum [snap $value]]
    }
    box {*}$corners
    paint $layer
}

proc resistors::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts of two cuts side by side along x or y, so that no single cut carries a joint
proc resistors::cuts {layer x y dx dy} {
    switch $layer {
        via1 { set pads {metal1 0.03 metal2 0.03} }
        via2 { set pads {metal2 0.1 metal3 0.1} }
        mcon { set pads {locali 0.04 metal1 0.06} }
    }
    foreach {pad grow} $pads {
        rect $pad [expr {$x - $dx - $grow}] [expr {$y - $dy - $grow}] [expr {$x + $dx + $grow}] [expr {$y + $dy + $grow}]
    }
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc resistors::via1 {x y {along x}} {
    if {$along eq "x"} {
        cuts via1 $x $y 0.29 0.13
    } else {
        cuts via1 $x $y 0.13 0.29
    }
}

proc resistors::via2 {x y} {
    cuts via2 $x $y 0.34 0.14
}

proc resistors::mcon {x y} {
    cuts mcon $x $y 0.3 0.13
}

proc resistors::vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc resistors::horizontal {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# generated device with its origin at x y, each kind generated once
proc resistors::place {generator name x y parameters} {
    variable made
    variable side
    set key [list $generator {*}$parameters]
    if {![info exists made($key)]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$generator first$name {*}$parameters
        select cell first$name
        set made($key) [instance list celldef]
        delete
        select clear
    }
    set ox [format %.3fum [snap [expr {$side * $x}]]]
    set oy [format %.3fum [snap $y]]
    getcell $made($key) child 0 0 parent $ox $oy
    identify $name
    select clear
}

proc resistors::column {c} {
    variable across
    expr {($c - 16.5) * $across}
}

# centre of a unit in row r of the upper or lower block, rows counted upward
proc resistors::row {block r} {
    variable along
    if {$block eq "upper"} {
        expr {8.625 + $r * $along}
    } else {
        expr {-8.625 - (3 - $r) * $along}
    }
}

# edge of the block next to a zone, and the direction into the zone
proc resistors::zone {name} {
    switch $name {
        top { list 30.66 1 }
        upper { list 5.7 -1 }
        lower { list -5.7 1 }
        bottom { list -30.66 -1 }
    }
}

# ladder P takes the inner track in the top and lower zones, ladder N in the others
proc resistors::inner {name ladder} {
    expr {($name in {top lower}) == ($ladder eq "p")}
}

# Straps on the inner track are metal2, since they pass over the other ladder's stubs, and
# land nine via1 cuts on each stub. Straps on the outer track are a wide metal1 band without
# vias. The bottom zone keeps a narrower inner track and six cuts, because top1's tap turns
# to metal1 just below the block there.
proc resistors::lane {name ladder} {
    lassign [zone $name] edge direction
    if {[inner $name $ladder]} {
        lassign [expr {$name eq "bottom" ? {1.0 0.25 0.29} : {0.8 0.5 0.45}}] offset half cut
        return [list metal2 [expr {$edge + $direction * $offset}] $half $cut]
    }
    set near [expr {$name eq "bottom" ? 1.46 : 1.42}]
    set far [expr {$name eq "bottom" ? 2.46 : 2.64}]
    list metal1 [expr {$edge + $direction * ($near + $far) / 2.0}] [expr {($far - $near) / 2.0}] 0.29
}

proc resistors::track {name ladder} {
    lindex [lane $name $ladder] 1
}

# stub from the pads at the block's edge into the track, ending on via1 cuts for metal2
proc resistors::stub {c name ladder {layer metal2}} {
    lassign [zone $name] edge direction
    lassign [lane $name $ladder] kind y half cut
    set x [column $c]
    if {$layer eq "metal2"} {
        rect metal1 [expr {$x - 0.45}] [expr {$edge - $direction * 0.2}] [expr {$x + 0.45}] [expr {$y + $direction * ($cut + 0.03)}]
        cuts via1 $x $y 0.45 $cut
    } else {
        rect metal1 [expr {$x - 0.45}] [expr {$edge - $direction * 0.2}] [expr {$x + 0.45}] $y
    }
}

# strap from column a to column b, in the lane's layer unless told otherwise
proc resistors::strap {a b name ladder {layer auto}} {
    lassign [lane $name $ladder] kind y half cut
    if {$layer eq "auto"} {
        set layer $kind
    } elseif {$layer ne $kind} {
        set half 0.3
    }
    rect $layer [expr {[column $a] - 0.48}] [expr {$y - $half}] [expr {[column $b] + 0.48}] [expr {$y + $half}]
    stub $a $name $ladder $layer
    stub $b $name $ladder $layer
}

# the pads of a unit lie 0.79 to 2.895 um from its centre
proc resistors::link {c y1 y2} {
    set x [column $c]
    rect metal1 [expr {$x - 0.655}] [expr {$y1 + 2.8}] [expr {$x + 0.655}] [expr {$y2 - 2.8}]
}

proc resistors::dummy {c y} {
    set x [column $c]
    rect metal1 [expr {$x - 0.655}] [expr {$y - 2.895}] [expr {$x + 0.655}] [expr {$y + 2.895}]
}

# instance names by role, keyed by block, column and row: the units of each ladder are
# ladderpK and laddernK, counted from the Z end along the wiring, so that a layout reader
# can tell the segments apart; ladder N is the mirror image of ladder P
proc resistors::roles {} {
    set roles [dict create]
    set order {}
    for {set i 0} {$i <= 16} {incr i} {
        set rows [expr {$i == 16 ? {2 1 0} : ($i % 2 == 0 ? {3 2 1 0} : {0 1 2 3})}]
        lappend order upper [expr {2 * $i}] $rows
    }
    for {set j 0} {$j <= 16} {incr j} {
        set rows [expr {$j == 16 ? {3 2 1} : ($j % 2 == 0 ? {3 2 1 0} : {0 1 2 3})}]
        lappend order lower [expr {33 - 2 * $j}] $rows
    }
    foreach ladder {p n} {
        set k 0
        foreach {block c rows} $order {
            if {$ladder eq "n"} {
                set c [expr {33 - $c}]
            }
            foreach r $rows {
                dict set roles [list $block $c $r] ladder$ladder[incr k]
            }
        }
    }
    for {set c 14} {$c <= 19} {incr c} {
        dict set roles [list band $c 0] rx[expr {$c - 13}]
    }
    return $roles
}

proc resistors::units {} {
    set unit {w 1.41 l 1.69 guard 0}
    set roles [roles]
    set n 0
    foreach block {upper lower} {
        for {set c -1} {$c <= 34} {incr c} {
            for {set r 0} {$r < 4} {incr r} {
                set key [list $block $c $r]
                set name [expr {[dict exists $roles $key] ? [dict get $roles $key] : "dummy[incr n]"}]
                place sky130_fd_pr__res_high_po_1p41 $name [column $c] [row $block $r] $unit
            }
            for {set r 0} {$r < 3} {incr r} {
                if {!($block eq "upper" && $r == 2 && $c in {1 32})} {
                    link $c [row $block $r] [row $block [expr {$r + 1}]]
                }
            }
        }
        foreach c {-1 34} {
            for {set r 0} {$r < 4} {incr r} {
                dummy $c [row $block $r]
            }
        }
    }
    foreach c {1 32} {
        dummy $c [row upper 3]
        dummy $c [row lower 0]
    }

    # gain resistor, a dummy at each end
    for {set c 13} {$c <= 20} {incr c} {
        set key [list band $c 0]
        set name [expr {[dict exists $roles $key] ? [dict get $roles $key] : "dummy[incr n]"}]
        place sky130_fd_pr__res_high_po_1p41 $name [column $c] 0.0 $unit
    }
    dummy 13 0.0
    dummy 20 0.0

    # Neighbouring units of RX are joined by metal2 bridges on nine via1 cuts per pad, the
    # same cuts as the ladders' inner straps. This gives each unit of RX about the wire
    # resistance that each unit of a ladder carries at gain code 16, so RZ / RX keeps its
    # ratio when metal and vias drift with temperature.
    foreach {a b y} {14 15 1.84 15 16 -1.84 16 17 1.84 17 18 -1.84 18 19 1.84} {
        rect metal2 [expr {[column $a] - 0.48}] [expr {$y - 0.48}] [expr {[column $b] + 0.48}] [expr {$y + 0.48}]
        cuts via1 [column $a] $y 0.45 0.45
        cuts via1 [column $b] $y 0.45 0.45
    }
}

# substrate ring around the whole cell
proc resistors::ring {} {
    lassign {-35.0 -74.0 35.0 34.06} x1 y1 x2 y2
    foreach {layer inset} {psd 0.0 locali 0.0 metal1 0.0 psc 0.175 mcon 0.17} {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set w [expr {0.6 - 2 * $inset}]
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
    }
}

# node line b of the bank, VSS for 0 and top0 to top4 for 1 to 5
proc resistors::node {b} {
    expr {-31.0 + 5.0 * $b}
}

# bit k: switch, balance pfet and inverter between node lines k and k + 1
proc resistors::slice {k} {
    variable side
    variable rows
    dict with rows {}
    set x [expr {[node $k] + 2.5}]
    set left [node $k]
    set right [node [expr {$k + 1}]]
    set tag [expr {$side > 0 ? "p" : "n"}]

    place sky130_fd_pr__nfet_01v8 switch$tag$k $x $switch {w 15 l 0.15 nf 4 guard 0 topc 1 botc 0}
    place sky130_fd_pr__pfet_01v8 balance$tag$k $x $balance {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
    place sky130_fd_pr__pfet_01v8 pullup$tag$k $x $pullup {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
    place sky130_fd_pr__nfet_01v8 pulldown$tag$k $x $pulldown {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}

    # Switch stripes on two metal2 bars, each over most of its half of the fingers, so that
    # the current enters the stripes along their length rather than at the centre alone.
    rect metal2 [expr {$left - 0.2}] [expr {$switch + 0.2}] [expr {$x + 1.12}] [expr {$switch + 6.5}]
    rect metal2 [expr {$x - 0.64}] [expr {$switch - 6.5}] [expr {$right + 0.2}] [expr {$switch - 0.2}]
    foreach stripe {0 1 2 3 4} {
        set sx [expr {$x + ($stripe - 2) * 0.48}]
        lassign [expr {$stripe % 2 == 0 ? {0.27 6.3} : {-6.3 -0.27}}] y1 y2
        rect metal1 [expr {$sx - 0.16}] [expr {$switch + $y1}] [expr {$sx + 0.16}] [expr {$switch + $y2}]
        rect via1 [expr {$sx - 0.13}] [expr {$switch + $y1 + 0.03}] [expr {$sx + 0.13}] [expr {$switch + $y2 - 0.03}]
    }
    via1 $left [expr {$switch + 0.8}] y
    via1 $right [expr {$switch - 0.8}] y

    # The generator alternates the gate contacts of a multi-finger device between its
    # ends whatever topc and botc say, so both ends get a bar.
    foreach {y1 y2} {7.66 7.89 -7.89 -7.66} {
        rect metal1 [expr {$x - 1.7}] [expr {$switch + $y1}] [expr {$x + 0.865}] [expr {$switch + $y2}]
    }

    # balance pfet across the same nodes
    rect metal2 [expr {$left - 0.2}] [expr {$balance + 0.05}] [expr {$x - 0.06}] [expr {$balance + 0.45}]
    rect metal2 [expr {$x + 0.06}] [expr {$balance - 0.95}] [expr {$right + 0.2}] [expr {$balance - 0.55}]
    via1 [expr {$x - 0.22}] [expr {$balance + 0.25}] y
    via1 [expr {$x + 0.22}] [expr {$balance - 0.75}] y
    via1 $left [expr {$balance + 0.25}] y
    via1 $right [expr {$balance - 0.75}] y

    # inverter, output on the left up to the switch gates
    rect metal1 [expr {$x - 1.7}] [expr {$pullup - 0.5}] [expr {$x - 0.22}] [expr {$pullup - 0.2}]
    rect metal1 [expr {$x - 1.7}] [expr {$pulldown - 0.35}] [expr {$x - 0.22}] [expr {$pulldown - 0.05}]
    via1 [expr {$x + 0.22}] [expr {$pullup - 0.79}] y
    via1 [expr {$x + 0.22}] [expr {$pulldown - 0.44}] y
    vertical metal1 [expr {$x - 1.5}] [expr {$pulldown - 0.35}] [expr {$switch + 7.89}]

    # gate bit on the right, from its bus below
    foreach {y1 y2} [list [expr {$balance + 1.025}] [expr {$balance + 1.255}] \
            [expr {$pullup + 1.025}] [expr {$pullup + 1.255}] \
            [expr {$pulldown + 0.505}] [expr {$pulldown + 0.735}]] {
        rect metal1 [expr {$x - 0.145}] $y1 [expr {$x + 1.7}] $y2
    }
    set bus [expr {-69.0 - 0.8 * $k}]
    vertical metal1 [expr {$x + 1.5}] [expr {$bus - 0.2}] [expr {$balance + 1.255}]
    via1 [expr {$x + 1.5}] $bus
    set reach [expr {abs($x + 1.5) + 0.2}]
    rect metal2 [expr {-$side * $reach}] [expr {$bus - 0.2}] [expr {$side * $reach}] [expr {$bus + 0.2}]
}

proc resistors::bank {} {
    variable levels
    variable rows
    dict with rows {}
    for {set k 0} {$k < 5} {incr k} {
        slice $k
    }

    # node lines down from their levels; line 0 is VSS
    for {set b 1} {$b <= 5} {incr b} {
        set y [lindex $levels [expr {$b - 1}]]
        vertical metal1 [node $b] [expr {$balance - 0.95}] [expr {$y + 0.2}]
        via1 [node $b] $y
    }
    vertical metal1 [node 0] [expr {$pulldown - 0.64}] -37.8
    via1 [node 0] [expr {$pulldown - 0.44}]
    mcon [node 0] -37.8
    mcon [node 0] -54.9

    # well and substrate taps
    rect nwell [expr {[node 0] - 1.5}] -64.0 [expr {[node 5] + 1.5}] -55.5
    foreach {y half type contact} {-37.8 0.3 psd psc -54.9 0.2 psd psc -62.6 0.3 nsd nsc -67.6 0.3 psd psc} {
        rect $type [expr {[node 0] - 0.6}] [expr {$y - $half}] [expr {[node 5] + 0.6}] [expr {$y + $half}]
        rect locali [expr {[node 0] - 0.6}] [expr {$y - $half}] [expr {[node 5] + 0.6}] [expr {$y + $half}]
        rect $contact [expr {[node 0] - 0.4}] [expr {$y - 0.09}] [expr {[node 5] + 0.4}] [expr {$y + 0.09}]
    }

    # supply rails, VDDA on the pullups and VSS on the pulldowns and the ring
    for {set b 0} {$b <= 5} {incr b} {
        if {$b > 0} {
            vertical metal1 [node $b] -62.6 [expr {$pullup - 0.79}]
            via1 [node $b] [expr {$pullup - 0.79}]
            mcon [node $b] -62.6
        }
        vertical metal1 [node $b] -67.6 [expr {$pulldown - 0.44}]
        via1 [node $b] [expr {$pulldown - 0.44}]
        mcon [node $b] -67.6
    }
    rect metal2 [expr {[node 0] + 2.0}] [expr {$pullup - 1.0}] 0.0 [expr {$pullup - 0.58}]
    rect metal2 -34.9 -68.4 0.0 [expr {$pulldown - 0.23}]
    via1 -34.7 [expr {$pulldown - 0.44}] y

    # The switches' own path stays on metal2. The bars of neighbouring slices are joined at
    # each node line, top3 and top4 come straight down from their levels, and line 0 goes
    # straight down to the VSS rail, which leaves the node lines and their vias out of it.
    for {set b 1} {$b <= 4} {incr b} {
        rect metal2 [expr {[node $b] - 0.5}] [expr {$switch - 1.4}] [expr {[node $b] + 0.5}] [expr {$switch + 1.4}]
    }
    foreach b {4 5} {
        set y [lindex $levels [expr {$b - 1}]]
        rect metal2 [expr {[node $b] - 0.5}] [expr {$switch - 1.4}] [expr {[node $b] + 0.5}] [expr {$y + 0.3}]
    }
    rect metal2 [expr {[node 0] - 0.5}] [expr {$pulldown - 0.65}] [expr {[node 0] + 0.5}] [expr {$switch + 1.4}]
}

# Kelvin landing on an end pad, its straps out to the array's edge
# The force strap lands four cuts on its part of the pad and the sense line two cuts beside
# the body, so that the sense line carries no current up to the pad.
proc resistors::landing {end} {
    variable ends
    dict with ends $end {}
    set x [column $column]
    lassign $force y1 y2
    rect metal2 -35.2 $y1 [expr {$x + 0.655}] $y2
    cuts via1 $x [expr {($y1 + $y2) / 2.0}] 0.29 0.29
    horizontal metal2 $sense -35.2 [expr {$x + 0.32}]
    via1 $x $sense
}

# wiring of one ladder in the array and its taps down to the bank
proc resistors::ladder {} {
    variable side
    variable levels
    set ladder [expr {$side > 0 ? "p" : "n"}]

    # upper block, even columns from the Z end at column 0
    # The strap from column 0 crosses the other ladder's way across the band, and the one to
    # column 33 below passes over the other ladder's top0 and top1 taps, so both stay metal2.
    for {set i 0} {$i < 15} {incr i} {
        set c [expr {2 * $i}]
        strap $c [expr {$c + 2}] [expr {$i % 2 == 0 ? "upper" : "top"}] $ladder \
            [expr {$c == 0 ? "metal2" : "auto"}]
    }
    landing z

    # column 32 starts below its spare, reached over the spare in metal2
    set y [track top $ladder]
    set drop [expr {[row upper 2] + 2.1}]
    rect metal2 [expr {[column 30] - 0.48}] [expr {$y - 0.3}] [expr {[column 32] + 0.3}] [expr {$y + 0.3}]
    stub 30 top $ladder
    rect metal2 [expr {[column 32] - 0.5}] $drop [expr {[column 32] + 0.5}] $y
    cuts via1 [column 32] $drop 0.45 0.45
    vertical metal1 [column 32] [expr {[row upper 3] + 2.7}] 33.6

    # across the band to the lower block
    rect metal1 [expr {[column 32] - 0.5}] -0.5 [expr {[column 32] + 0.5}] 5.9
    rect metal1 [expr {[column 32] - 0.5}] -0.5 [expr {[column 33] + 0.5}] 0.5
    rect metal1 [expr {[column 33] - 0.5}] -5.9 [expr {[column 33] + 0.5}] 0.5

    # lower block, odd columns from 33 back to the VSS end at column 1
    set taps {}
    for {set j 0} {$j < 16} {incr j} {
        set c [expr {33 - 2 * $j}]
        if {$j % 2 == 0} {
            strap [expr {$c - 2}] $c bottom $ladder [expr {$c == 33 ? "metal2" : "auto"}]
            if {$j in {8 12 14}} {
                lappend taps [expr {$c - 1.5}]
            }
        } else {
            strap [expr {$c - 2}] $c lower $ladder
        }
    }

    # top4, top3 and top2 from straps below the block
    set bottom [track bottom $ladder]
    foreach tap $taps b {5 4 3} {
        set x [column $tap]
        set y [lindex $levels [expr {$b - 1}]]
        via1 $x $bottom
        vertical metal1 $x [expr {$y - 0.32}] $bottom
        cuts via1 $x $y 0.29 0.29
        rect metal2 $x [expr {$y - 0.3}] [node $b] [expr {$y + 0.3}]
    }

    # top1 from its strap above the block, top0 from inside column 1
    set x [column 1.5]
    set y [lindex $levels 1]
    vertical metal2 $x -31.11 [track lower $ladder]
    via1 $x [track lower $ladder]
    via1 $x -31.11
    vertical metal1 $x [expr {$y - 0.2}] -31.11
    via1 $x $y
    horizontal metal2 $y $x [node 2]

    set x [column 0.5]
    set y [lindex $levels 0]
    via1 [column 1] -16.8
    horizontal metal2 -16.8 $x [column 1]
    vertical metal2 $x -31.11 -16.8
    via1 $x -31.11
    vertical metal1 $x [expr {$y - 0.2}] -31.11
    via1 $x $y
    horizontal metal2 $y $x [node 1]

    # VSS end through its spare, joined to line 0 in metal1 so that the ladder's current
    # stays out of the tap's local interconnect
    vertical metal1 [column 1] -37.8 -30.46
    mcon [column 1] -37.8
    horizontal metal1 -37.8 [node 0] [column 1]

    # end of the gain resistor, and the dummy beside it
    landing rx
    via1 [column 13] 1.84
    horizontal metal2 1.84 -34.7 [column 13]
    via1 -34.7 1.84 y

    # edge column to the ring
    set x [column -1]
    foreach block {upper lower} {
        for {set r 0} {$r < 4} {incr r} {
            set y [row $block $r]
            rect metal1 -34.5 [expr {$y - 0.5}] [expr {$x - 0.5}] [expr {$y + 0.5}]
        }
    }

    bank
}

proc resistors::pin {name layer x1 y1 x2 y2 index} {
    variable pins
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
    set centre [list [format %.3f [expr {($x1 + $x2) / 2.0}]] [format %.3f [expr {($y1 + $y2) / 2.0}]]]
    dict set pins $name [list $layer {*}$centre [format %.3f [expr {abs($y2 - $y1) / 2.0}]]]
}

# draws core_resistors and returns its pins: name {layer x y half-height}, centres in um;
# NAMEsense is the sense line of each end, unlabelled
proc resistors::draw {} {
    variable side
    variable pins
    variable rows
    variable ends
    set previous [cellname list self]
    load core_resistors
    set pins {}

    set side 1
    units
    ring
    ladder
    set side -1
    ladder
    set side 1

    # ends of RX and of the ladders on the sides, bits and supplies along the bottom
    foreach {name end sign index} {XP rx -1 1 XN rx 1 2 ZP z -1 3 ZN z 1 4} {
        lassign [dict get $ends $end force] y1 y2
        pin $name metal2 [expr {$sign * 35.2}] $y1 [expr {$sign * 34.4}] $y2 $index
        dict set pins ${name}sense [list metal2 [expr {$sign * 34.8}] [dict get $ends $end sense] 0.2]
    }
    set edge -74.2
    foreach bit {0 1 2 3 4} x {-4.8 -3.2 -1.6 0.0 1.6} {
        set bus [expr {-69.0 - 0.8 * $bit}]
        via2 $x $bus
        rect metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $bus
        pin G$bit metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + 0.6}] [expr {5 + $bit}]
    }
    set vdda [expr {[dict get $rows pullup] - 0.79}]
    set vss [expr {[dict get $rows pulldown] - 0.44}]
    foreach name {VDDA VSS} x {3.2 4.8} y [list $vdda $vss] index {10 11} {
        via2 $x $y
        rect metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $y
        pin $name metal3 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$edge + 0.6}] $index
    }
    select clear
    box 0um 0um 0um 0um

    if {$previous ni {"" "(UNNAMED)" core_resistors}} {
        load $previous
    }
    return $pins
}
