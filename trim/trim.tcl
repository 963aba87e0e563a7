# production trim of gain and offset from single-ended readings at 27 C and 1.8 V

namespace eval trim {
    variable window {0.10 0.70}
    variable target_gain 40.0
    variable base_units 103
    variable lsb_volts 0.0004
    variable gain_range {0 31}
    variable offset_range {0 63}
    variable mid_codes {16 32}
    variable keys {stimulus input outp outn gain offset}
    variable stimuli {zero positive negative}
}

# one reading a line: stimulus=zero|positive|negative input=V outp=V outn=V gain=N offset=N
# The stimulus is what the tester applied (zero or full scale of either sign); the input
# is the differential voltage read at the pins, which carries the bridge's own offset.
proc trim::parse {text} {
    variable keys
    variable stimuli
    set readings {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set reading [dict create]
        foreach field $line {
            if {![regexp {^([a-z]+)=(.+)$} $field -> key value]} {
                error "line $number: cannot read '$field'"
            }
            if {$key ni $keys} {
                error "line $number: unknown field '$key'"
            }
            if {[dict exists $reading $key]} {
                error "line $number: '$key' given twice"
            }
            if {$key eq "stimulus"} {
                if {$value ni $stimuli} {
                    error "line $number: stimulus '$value' is none of [join $stimuli {, }]"
                }
            } elseif {$key in {gain offset}} {
                if {![string is integer -strict $value]} {
                    error "line $number: code '$key' is not an integer: '$value'"
                }
            } elseif {![string is double -strict $value]} {
                error "line $number: '$key' is not a number: '$value'"
            }
            dict set reading $key $value
        }
        foreach key $keys {
            if {![dict exists $reading $key]} {
                error "line $number: '$key' is missing"
            }
        }
        lappend readings $reading
    }
    return $readings
}

proc trim::check_window {reading} {
    variable window
    lassign $window low high
    foreach pin {outp outn} {
        set value [dict get $reading $pin]
        if {$value < $low || $value > $high} {
            error "reading at input [dict get $reading input] V: $pin = $value V lies outside $low to $high V"
        }
    }
}

# sign of the full-scale input that opposes the offset a zero reading shows
proc trim::fullscale_sign {zero} {
    set difference [expr {[dict get $zero outp] - [dict get $zero outn]}]
    expr {$difference > 0 ? -1 : 1}
}

# a pass: a zero reading and a full-scale reading at the same codes, in either order
proc trim::codes {readings} {
    variable target_gain
    variable base_units
    variable lsb_volts
    variable gain_range
    variable offset_range

    set zero {}
    set full {}
    foreach reading $readings {
        if {[dict get $reading stimulus] eq "zero"} {
            lappend zero $reading
        } else {
            lappend full $reading
        }
    }
    if {[llength $readings] != 2} {
        error "a pass needs one zero and one full-scale reading, got [llength $readings]"
    }
    if {![llength $zero]} {
        error "no zero reading: the pass holds two full-scale readings"
    }
    if {![llength $full]} {
        error "no full-scale reading: the pass holds two zero readings"
    }
    set zero [lindex $zero 0]
    set full [lindex $full 0]
    set step [expr {[dict get $full input] - [dict get $zero input]}]
    if {abs($step) < 0.005} {
        error "the full-scale reading moved the input by only $step V"
    }
    if {($step > 0) != ([dict get $full stimulus] eq "positive")} {
        error "the [dict get $full stimulus] full-scale reading moved the input by $step V"
    }
    foreach code {gain offset} {
        if {[dict get $zero $code] != [dict get $full $code]} {
            error "readings were taken at different $code codes"
        }
    }
    check_window $zero
    check_window $full

    set zero_out [expr {[dict get $zero outp] - [dict get $zero outn]}]
    set full_out [expr {[dict get $full outp] - [dict get $full outn]}]
    set gain [expr {($full_out - $zero_out) / $step}]
    if {$gain <= 0} {
        error "measured gain $gain is not positive"
    }

    # the whole offset at zero stimulus, the bridge's own included, is trimmed
    set offset [expr {$zero_out / $gain}]

    set gain_code [dict get $zero gain]
    set offset_code [dict get $zero offset]
    set new_gain [expr {round($target_gain * ($base_units + $gain_code) / $gain - $base_units)}]
    set new_offset [expr {$offset_code + round($offset / $lsb_volts)}]

    lassign $gain_range low high
    if {$new_gain < $low || $new_gain > $high} {
        error "gain $gain needs code $new_gain, outside $low to $high"
    }
    lassign $offset_range low high
    if {$new_offset < $low || $new_offset > $high} {
        error "offset [expr {$offset * 1e3}] mV needs code $new_offset, outside $low to $high"
    }
    dict create gain $new_gain offset $new_offset measured_gain $gain measured_offset $offset
}

# both passes; measure takes gain code, offset code and the stimulus in volts, and returns
# {input outp outn} with the input read at the pins
proc trim::run {measure fullscale} {
    variable mid_codes
    lassign $mid_codes gain_code offset_code
    set passes {}
    foreach pass {1 2} {
        set zero [reading $measure $gain_code $offset_code 0.0]
        set stimulus [expr {[fullscale_sign $zero] * $fullscale}]
        set full [reading $measure $gain_code $offset_code $stimulus]
        set result [codes [list $zero $full]]
        lappend passes $result
        set gain_code [dict get $result gain]
        set offset_code [dict get $result offset]
    }
    return $passes
}

proc trim::reading {measure gain_code offset_code stimulus} {
    lassign [{*}$measure $gain_code $offset_code $stimulus] input outp outn
    set name [expr {$stimulus == 0 ? "zero" : ($stimulus > 0 ? "positive" : "negative")}]
    dict create stimulus $name input $input outp $outp outn $outn gain $gain_code offset $offset_code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh trim/trim.tcl READINGS"
        exit 2
    }
    set channel [open [lindex $argv 0]]
    set text [read $channel]
    close $channel
    if {[catch {trim::codes [trim::parse $text]} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    puts "gain_code = [dict get $result gain]"
    puts "offset_code = [dict get $result offset]"
}
