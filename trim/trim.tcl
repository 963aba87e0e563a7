# production trim of gain and offset from single-ended readings at 27 C and 1.8 V

namespace eval trim {
    variable window {0.10 0.70}
    variable target_gain 40.0
    variable base_units 103
    variable lsb_volts 0.0004
    variable gain_range {0 31}
    variable offset_range {0 63}
    variable mid_codes {16 32}
    variable keys {input outp outn gain offset}
}

# one reading a line: input=V outp=V outn=V gain=N offset=N
proc trim::parse {text} {
    variable keys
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
            if {$key in {gain offset}} {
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

    if {[llength $readings] != 2} {
        error "a pass needs one zero and one full-scale reading, got [llength $readings]"
    }
    lassign $readings first second
    if {abs([dict get $first input]) > abs([dict get $second input])} {
        lassign [list $second $first] first second
    }
    set zero $first
    set full $second
    if {abs([dict get $zero input]) > 0.0005} {
        error "no zero reading: the smaller input is [dict get $zero input] V"
    }
    if {abs([dict get $full input]) < 0.005} {
        error "no full-scale reading: the larger input is [dict get $full input] V"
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
    set gain [expr {($full_out - $zero_out) / ([dict get $full input] - [dict get $zero input])}]
    if {$gain <= 0} {
        error "measured gain $gain is not positive"
    }
    set offset [expr {$zero_out / $gain - [dict get $zero input]}]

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

# both passes; measure takes gain code, offset code and input, and returns {outp outn}
proc trim::run {measure fullscale} {
    variable mid_codes
    lassign $mid_codes gain_code offset_code
    set passes {}
    foreach pass {1 2} {
        set zero [reading $measure $gain_code $offset_code 0.0]
        set input [expr {[fullscale_sign $zero] * $fullscale}]
        set full [reading $measure $gain_code $offset_code $input]
        set result [codes [list $zero $full]]
        lappend passes $result
        set gain_code [dict get $result gain]
        set offset_code [dict get $result offset]
    }
    return $passes
}

proc trim::reading {measure gain_code offset_code input} {
    lassign [{*}$measure $gain_code $offset_code $input] outp outn
    dict create input $input outp $outp outn $outn gain $gain_code offset $offset_code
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
