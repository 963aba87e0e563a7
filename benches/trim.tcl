# trim bench: two passes of readings at 27 C and 1.8 V, then the codes held at the corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches netlist.tcl]

namespace eval trimbench {
    variable fullscale 0.010
}

# zero, positive and negative full-scale readings at one set of codes
proc trimbench::deck {root codes at_trim} {
    variable fullscale
    lassign $codes gain_code offset_code
    set half [expr {$fullscale / 2}]
    set lines [list "haucia trim readings" {*}[netlist::includes $root]]
    lappend lines ".include [file join $root spice haucia.spice]" \
        ".include [file join $root benches fixture.spice]"
    if {$at_trim} {
        # production readings: 27 C, nominal supply and excitation
        lappend lines ".temp 27" ".param vdd=1.8" ".param vexc=1.9"
    }
    lappend lines ".param gcode=$gain_code ocode=$offset_code" \
        "vdd_src vdd_pin 0 {vdd}" \
        "ven en_pin 0 {vdd}" \
        "vexc_src exc 0 {vexc}" \
        ".control"
    foreach sign {0 1 -1} {
        lappend lines "alter vsigp dc=[expr {$sign * $half}]" \
            "alter vsign dc=[expr {-$sign * $half}]" \
            "op" \
            "let input = v(inp) - v(inn)" \
            "let out_p = v(outp)" \
            "let out_n = v(outn)" \
            {echo "reading input=$&input outp=$&out_p outn=$&out_n"}
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# readings in the order zero, positive, negative from an ngspice log
proc trimbench::readings {log codes} {
    lassign $codes gain_code offset_code
    set readings {}
    set stimuli {zero positive negative}
    foreach line [split $log \n] {
        if {![string match "reading *" $line]} continue
        set values [dict create]
        foreach field [lrange $line 1 end] {
            if {![regexp {^(input|outp|outn)=([-+0-9.eE]+)$} $field -> key value]
                || ![string is double -strict $value]} {
                error "cannot read '$line'"
            }
            dict set values $key $value
        }
        if {[dict size $values] != 3} {
            error "incomplete reading '$line'"
        }
        set stimulus [lindex $stimuli [llength $readings]]
        lappend readings [dict merge [dict create stimulus $stimulus] $values \
            [dict create gain $gain_code offset $offset_code]]
    }
    if {[llength $readings] != 3} {
        error "expected 3 readings, found [llength $readings]"
    }
    return $readings
}

# gain from the two full-scale readings, offset from the zero reading, both input-referred
proc trimbench::held {readings} {
    lassign $readings zero positive negative
    set difference {{reading} {expr {[dict get $reading outp] - [dict get $reading outn]}}}
    set gain [expr {([apply $difference $positive] - [apply $difference $negative])
        / ([dict get $positive input] - [dict get $negative input])}]
    if {$gain <= 0} {
        error "held gain $gain is not positive"
    }
    set offset [expr {[apply $difference $zero] / $gain - [dict get $zero input]}]
    dict create gain $gain offset $offset
}

proc trimbench::simulate {root name codes at_trim} {
    readings [netlist::ngspice $name [deck $root $codes $at_trim]] $codes
}

# one production pass: the zero reading and the full-scale reading that opposes its offset
proc trimbench::pass {readings} {
    lassign $readings zero positive negative
    set full [expr {[trim::fullscale_sign $zero] > 0 ? $positive : $negative}]
    trim::codes [list $zero $full]
}

proc trimbench::main {root} {
    set codes $trim::mid_codes
    set first [pass [simulate $root pass1 $codes 1]]
    set codes [list [dict get $first gain] [dict get $first offset]]
    set second [pass [simulate $root pass2 $codes 1]]
    set codes [list [dict get $second gain] [dict get $second offset]]
    set result [held [simulate $root held $codes 0]]

    puts "gain_raw = [dict get $first measured_gain]"
    puts "offset_raw_mv = [expr {[dict get $first measured_offset] * 1e3}]"
    puts "trim_gain_code = [lindex $codes 0]"
    puts "trim_offset_code = [lindex $codes 1]"
    puts "gain_err_pct = [expr {([dict get $result gain] / $trim::target_gain - 1) * 100}]"
    puts "offset_mv = [expr {[dict get $result offset] * 1e3}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trimbench::main $root} message]} {
        puts stderr "trim bench: $message"
        exit 1
    }
}
