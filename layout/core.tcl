# core: conveyor P, the resistor array and conveyor N, mirrored about the array's axis
#
# Run in an empty folder with the kit's startup file; writes core.gds there.
# The shared lines of both conveyors cross the array on their own metal3 tracks.

set here [file dirname [file normalize [info script]]]
source [file join $here conveyor.tcl]
source [file join $here resistors.tcl]

namespace eval core {
    variable gap 10.0
}

proc core::rect {layer x1 y1 x2 y2} {
    conveyor::rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# a port of the core: a metal3 piece of the top cell over a wire, labelled
proc core::pin {name x y} {
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.3 0 0 0 c metal3
    port make
}

# contact of nx by ny via2 cuts with its metal2 and metal3 pads
proc core::via2 {x y nx ny} {
    set dx [expr {0.14 + 0.2 * ($nx - 1)}]
    set dy [expr {0.14 + 0.2 * ($ny - 1)}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - $dx - 0.1}] [expr {$y - $dy - 0.1}] [expr {$x + $dx + 0.1}] [expr {$y + $dy + 0.1}]
    }
    rect via2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# a wire from a conveyor track end at x1 y1 over to a pin at x2 y2: metal3 to the turn at
# xturn, then metal2 of half-width half down or up and across
proc core::strap {x1 y1 xturn x2 y2 half cuts} {
    rect metal3 $x1 [expr {$y1 - 0.2}] $xturn [expr {$y1 + 0.2}]
    via2 $xturn $y1 {*}$cuts
    rect metal2 [expr {$xturn - $half}] [expr {min($y1, $y2) - $half}] [expr {$xturn + $half}] [expr {max($y1, $y2) + $half}]
    rect metal2 $xturn [expr {$y2 - $half}] $x2 [expr {$y2 + $half}]
}

proc core::draw {} {
    variable gap
    set conveyor [conveyor::draw]
    set pins [resistors::draw]
    load core
    units microns

    # array centred on x = 0, conveyors either side, inner edges a gap away
    set edge 35.2
    set lift 15.0
    set left [dict get $conveyor left]
    set right [dict get $conveyor right]
    set inner [expr {-$edge - $gap}]
    set outer [expr {$inner - ($right - $left)}]
    box 0um 0um 0um 0um
    getcell conveyor child 0 0 parent [expr {$inner - $right}] 0
    identify conveyorp
    select clear
    getcell conveyor child 0 0 parent 0 0
    identify conveyorn
    select cell conveyorn
    sideways
    move e [format %.3fum [expr {-$inner - [lindex [select bbox] 0]}]]
    select clear
    getcell core_resistors child 0 0 parent 0 $lift
    identify resistors
    select clear

    # shared lines across the array
    set tracks [dict get $conveyor tracks]
    foreach {side net} {n VSS n NB n NCAS p VDDA p PB p PCAS p PBC p PPED} {
        set y [dict get $tracks $side $net]
        rect metal3 $inner [expr {$y - 0.2}] [expr {-$inner}] [expr {$y + 0.2}]
        pin $net 0 $y
    }

    # inputs and fold nodes at the outer edges
    foreach {side net portp portn} {n Y INP INN n ZS ZSP ZSN} {
        set y [dict get $tracks $side $net]
        pin $portp [expr {$outer + 0.5}] $y
        pin $portn [expr {-$outer - 0.5}] $y
    }

    # Kelvin ends of RX and of each ladder, mirrored
    # The force straps (X from M5 and MIC, Z from M10) are wide and end on their own part
    # of the end pad. M2's gate and the Z ports come off the pad on lines that carry no
    # current, so no wire lies between the resistors' terminals and the points that the
    # loops and the buffers hold.
    foreach {side net pin turn cuts} {n X XP 1.5 {2 1} n Xsense XPsense 3.5 {2 1} p Z ZP 2.5 {2 1}} {
        set y [dict get $tracks $side $net]
        lassign [dict get $pins $pin] layer px py half
        set py [expr {$py + $lift}]
        set xturn [expr {$inner + $turn}]
        strap $inner $y $xturn $px $py $half $cuts
        strap [expr {-$inner}] $y [expr {-$xturn}] [expr {-$px}] $py $half $cuts
    }
    lassign [dict get $pins ZPsense] layer px py
    set py [expr {$py + $lift}]
    foreach x [list $px [expr {-$px}]] port {ZP ZN} {
        via2 $x $py 2 1
        pin $port $x $py
    }

    # gain bits as ports, supplies down and round into the right gap on metal4
    foreach bit {G0 G1 G2 G3 G4} {
        lassign [dict get $pins $bit] layer px py
        pin $bit $px [expr {$py + $lift}]
    }
    set bus [expr {$lift - 76.0}]
    set turn 2.0
    foreach {net side} {VSS n VDDA p} {
        lassign [dict get $pins $net] layer px py
        set x [expr {$edge + $turn}]
        set y [dict get $tracks $side $net]
        rect metal3 [expr {$px - 0.3}] [expr {$py + $lift}] [expr {$px + 0.3}] [expr {$bus - 0.3}]
        rect metal3 [expr {$px - 0.3}] [expr {$bus - 0.3}] [expr {$x + 0.3}] [expr {$bus + 0.3}]
        rect via3 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
        rect metal4 [expr {$x - 0.3}] [expr {$bus - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        set bus [expr {$bus - 1.2}]
        set turn [expr {$turn + 1.5}]
    }

    save core
    gds write core.gds
}

core::draw
quit -noprompt
