package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

proc pass_codes {name} {
    set result [trim::codes [trim::parse [case $name]]]
    list [dict get $result gain] [dict get $result offset]
}

# amplifier with gain set by the ladder and a DAC with step errors
proc plant_load {name} {
    set plant [dict create]
    foreach line [split [case $name] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set plant {*}$line
    }
    return $plant
}

proc plant_gain {plant gain_code} {
    expr {[dict get $plant gain] * (103.0 + $gain_code) / 119.0}
}

proc plant_offset {plant offset_code} {
    set step [expr {0.0004 * (1.0 + [dict get $plant lsb_error])}]
    set correction [expr {-($offset_code - 32) * $step}]
    if {$offset_code >= 32} {
        set correction [expr {$correction + [dict get $plant carry_error]}]
    }
    expr {[dict get $plant offset] + $correction}
}

# the bridge's own offset, if the plant has one, adds to the stimulus at the pins
proc plant_measure {plant gain_code offset_code stimulus} {
    set input [expr {$stimulus + ([dict exists $plant bridge] ? [dict get $plant bridge] : 0.0)}]
    set gain [plant_gain $plant $gain_code]
    set zdc [expr {[dict get $plant zdc] * (103.0 + $gain_code) / 119.0}]
    set output [expr {$gain * ($input + [plant_offset $plant $offset_code])}]
    list $input [expr {$zdc + $output / 2}] [expr {$zdc - $output / 2}]
}

# offset left at zero stimulus, bridge and amplifier together, referred to the input
proc plant_residual {plant offset_code} {
    expr {([dict exists $plant bridge] ? [dict get $plant bridge] : 0.0) + [plant_offset $plant $offset_code]}
}

test known-high-gain {gain 42 and +3.2 mV give gain code 10 and offset code 40} -body {
    pass_codes trim_high_gain_positive_offset
} -result {10 40}

test known-low-gain {gain 38 and -2.0 mV give gain code 22 and offset code 27} -body {
    pass_codes trim_low_gain_negative_offset
} -result {22 27}

test measured-values {the pass reports the gain and offset it measured} -body {
    set result [trim::codes [trim::parse [case trim_high_gain_positive_offset]]]
    format {%.3f %.4f} [dict get $result measured_gain] [expr {[dict get $result measured_offset] * 1e3}]
} -result {42.000 3.2000}

test order-high-gain {readings in either order give the same codes} -body {
    pass_codes trim_high_gain_positive_offset_reversed
} -result {10 40}

test order-low-gain {readings in either order give the same codes} -body {
    pass_codes trim_low_gain_negative_offset_reversed
} -result {22 27}

test fullscale-sign {the full-scale input opposes the offset shown at zero} -body {
    set positive [lindex [trim::parse [case trim_high_gain_positive_offset]] 0]
    set negative [lindex [trim::parse [case trim_low_gain_negative_offset]] 0]
    list [trim::fullscale_sign $positive] [trim::fullscale_sign $negative]
} -result {-1 1}

test missing-fullscale {a pass without its full-scale reading is refused} -body {
    pass_codes trim_missing_fullscale
} -returnCodes error -match glob -result {a pass needs one zero and one full-scale reading, got 1}

test missing-zero {a pass without a zero reading is refused} -body {
    pass_codes trim_missing_zero
} -returnCodes error -match glob -result {no zero reading*}

test missing-field {a reading without outn is refused} -body {
    pass_codes trim_missing_field
} -returnCodes error -match glob -result {line 3: 'outn' is missing}

test garbled-number {a corrupted value is refused} -body {
    pass_codes trim_garbled_number
} -returnCodes error -match glob -result {line 2: 'outp' is not a number*}

test garbled-line {a line cut short is refused} -body {
    pass_codes trim_garbled_line
} -returnCodes error -match glob -result {line 3: cannot read 'outn'}

test clipped {a reading outside 0.10 to 0.70 V is refused} -body {
    pass_codes trim_clipped
} -returnCodes error -match glob -result {*outp = 0.769 V lies outside 0.10 to 0.70 V}

test mixed-codes {readings at different codes are refused} -body {
    pass_codes trim_mixed_codes
} -returnCodes error -match glob -result {readings were taken at different offset codes}

test empty {an empty file is refused} -body {
    trim::codes [trim::parse ""]
} -returnCodes error -match glob -result {a pass needs one zero and one full-scale reading, got 0}

test two-pass-8mv {an untrimmed +8 mV is trimmed within a step in two passes} -body {
    set plant [plant_load trim_plant_8mv]
    set passes [trim::run [list plant_measure $plant] 0.010]
    lassign $passes first second
    set gain_code [dict get $second gain]
    set offset_code [dict get $second offset]
    set gain_error [expr {abs([plant_gain $plant $gain_code] / 40.0 - 1.0)}]
    set residual [expr {abs([plant_offset $plant $offset_code])}]
    list [dict get $first gain] [dict get $first offset] $gain_code $offset_code \
        [expr {$gain_error < 0.0042}] [expr {$residual < 0.0002}]
} -result {13 52 13 51 1 1}

test one-pass-8mv {one pass alone leaves the DAC step error of the major carry} -body {
    set plant [plant_load trim_plant_8mv]
    set first [lindex [trim::run [list plant_measure $plant] 0.010] 0]
    expr {abs([plant_offset $plant [dict get $first offset]]) > 0.0003}
} -result 1

test same-sign-clips {reading +8 mV at full scale with the same sign is refused} -body {
    set plant [plant_load trim_plant_8mv]
    set zero [trim::reading [list plant_measure $plant] 16 32 0.0]
    set full [trim::reading [list plant_measure $plant] 16 32 0.010]
    trim::codes [list $zero $full]
} -returnCodes error -match glob -result {*outp = * V lies outside 0.10 to 0.70 V}

test bridge-positive {a bridge with its own +8 mV read at the pins is trimmed as a whole} -body {
    pass_codes trim_bridge_positive
} -result {16 52}

test bridge-negative {a bridge with its own -8 mV read at the pins is trimmed as a whole} -body {
    pass_codes trim_bridge_negative
} -result {16 10}

test bridge-smaller-fullscale {the full-scale reading may show the smaller input at the pins} -body {
    set readings [trim::parse [case trim_bridge_positive]]
    list [format %.3f [dict get [lindex $readings 0] input]] [format %.3f [dict get [lindex $readings 1] input]]
} -result {0.008 -0.002}

foreach {name bridge} {positive 0.008 negative -0.008} {
    test two-pass-bridge-$name "a bridge offset of $bridge V and an amplifier offset of +1 mV trim within a step" -body {
        set plant [dict merge [plant_load trim_plant_8mv] [list offset 0.001 bridge $bridge]]
        lassign [trim::run [list plant_measure $plant] 0.010] first second
        set residual [plant_residual $plant [dict get $second offset]]
        set best 0
        for {set code 1} {$code <= 63} {incr code} {
            if {abs([plant_residual $plant $code]) < abs([plant_residual $plant $best])} {
                set best $code
            }
        }
        list [dict get $second gain] [expr {abs($residual) < 0.0002}] [expr {abs([dict get $second offset] - $best) <= 1}]
    } -result {13 1 1}
}

test stimulus-swapped {a full-scale reading labelled with the wrong sign is refused} -body {
    pass_codes trim_stimulus_swapped
} -returnCodes error -match glob -result {the positive full-scale reading moved the input by -0.01* V}

test stimulus-unknown {an unknown stimulus is refused} -body {
    trim::parse "stimulus=half input=0.005 outp=0.5 outn=0.3 gain=16 offset=32"
} -returnCodes error -result {line 1: stimulus 'half' is none of zero, positive, negative}

test two-zero {two zero readings are refused} -body {
    trim::codes [trim::parse "stimulus=zero input=0 outp=0.4 outn=0.4 gain=16 offset=32\nstimulus=zero input=0 outp=0.4 outn=0.4 gain=16 offset=32"]
} -returnCodes error -result {no full-scale reading: the pass holds two zero readings}

test command-line {the script prints both codes} -body {
    exec tclsh [file join $here .. trim trim.tcl] [file join $here cases trim_low_gain_negative_offset.txt]
} -result "gain_code = 22\noffset_code = 27"

test command-line-error {the script fails on a garbled file} -body {
    exec tclsh [file join $here .. trim trim.tcl] [file join $here cases trim_garbled_line.txt]
} -returnCodes error -match glob -result {trim: line 3: cannot read 'outn'*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
