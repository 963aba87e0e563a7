package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model.tcl]

# a log as ngspice prints it: a tag line, then one line a vector
proc block {tag values} {
    set lines [list "reading $tag"]
    dict for {name value} $values {
        lappend lines [format "%s = %.12e" $name $value]
    }
    lappend lines "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    join $lines \n
}

# the three block logs of an ideal front end with known parameters
proc ideal_logs {known} {
    set probe $model::probe
    set level $model::level
    dict with known {}

    set dac {}
    foreach code {0 32 63} {
        append dac [block dac [dict create code $code ip [expr {$code * $iu + $sink_p}] \
            in [expr {(64 - $code) * $iu + $sink_n}] pped 0.6 vdda 1.79]] \n
    }
    append dac [block wake [dict create enable 1.05e-7 t50 [expr {1.05e-7 + $t_wake}] \
        t90 [expr {1.05e-7 + $t_wake + $tau_wake * log(5)}] final 6.4e-6]] \n

    set passive ""
    foreach {tag current} [list rx_up $probe rx_down [expr {-$probe}]] {
        append passive [block $tag [dict create vx [expr {$rx * $current}] ix $current]] \n
    }
    for {set code 0} {$code < 32} {incr code} {
        set rz [expr {$rz_base + $rz_step * $code}]
        foreach {tag sign} {z_up 1 z_down -1} {
            append passive [block $tag [dict create code $code \
                zp [expr {$rz * ($level + $sign * $probe)}] zn [expr {$rz * ($level - $sign * $probe)}]]] \n
        }
    }

    set rz [expr {$rz_base + 16 * $rz_step}]
    set ip [expr {32 * $iu + $sink_p}]
    set in [expr {32 * $iu + $sink_n}]
    set core ""
    foreach {tag vin inject} [list core_zero 0.0 0 core_plus 0.01 0 core_minus -0.01 0 core_x 0.0 1] {
        set x_difference [expr {$beta * ($vin - $vos) + $inject * $leak}]
        set ix [expr {$x_difference / $rx}]
        set into [expr {$inject * $probe}]
        set zp [expr {$rz * ($iped + $alpha * ($ix - $into) - $ip)}]
        set zn [expr {$rz * ($iped - $alpha * ($ix - $into) - $in)}]
        append core [block $tag [dict create vin $vin zp $zp zn $zn \
            outp [expr {$buffer_offset + $buffer_gain * $zp}] outn [expr {$buffer_offset + $buffer_gain * $zn}] \
            xp [expr {0.95 + $x_difference / 2}] xn [expr {0.95 - $x_difference / 2}]]] \n
    }
    append core [block poles [dict create f_core $f_core f_buffer $f_buffer]] \n
    list $dac $passive $core
}

set known [dict create rx 4000.0 rz_base 68000.0 rz_step 700.0 alpha 0.9991 beta 0.9997 \
    vos 2e-4 iu 1.0e-7 sink_p 3e-9 sink_n -1e-9 iped 8.4e-6 buffer_gain 0.9993 \
    buffer_offset 0.0021 f_core 2.5e6 f_buffer 8.0e6 t_wake 4.0e-7 tau_wake 6.0e-8 leak 2e-5]

proc near {value expected {share 1e-6}} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc recovered {known} {
    lassign [ideal_logs $known] dac passive core
    model::parameters $dac $passive $core 0.5
}

test parameters-known {every parameter of an ideal front end is recovered} -body {
    set found [recovered $known]
    set checks [list rx [dict get $known rx] rz0 68000.0 rz16 79200.0 rz31 89700.0 \
        alpha [dict get $known alpha] beta [dict get $known beta] vos [dict get $known vos] \
        iu [dict get $known iu] idac_mid 4e-9 iped [dict get $known iped] \
        buffer_gain [dict get $known buffer_gain] buffer_offset [dict get $known buffer_offset] \
        f_core 2.5e6 f_buffer 8.0e6 t_wake 4.0e-7 tau_wake 6.0e-8 vref 0.5]
    set wrong {}
    foreach {name expected} $checks {
        if {![near [dict get $found $name] $expected]} {
            lappend wrong "$name [dict get $found $name] against $expected"
        }
    }
    set wrong
} -result {}

test parameters-names {the file holds every name the model reads, each once, rz by code} -body {
    set names [dict keys [recovered $known]]
    list [llength $names] [lrange $names 0 2] [lrange $names end-4 end]
} -result {46 {rx rz0 rz1} {buffer_offset f_core f_buffer t_wake tau_wake}}

test parameters-leak {the current the X loop lets into RX is taken off alpha} -body {
    set leaky [dict replace $known leak 2e-3]
    near [dict get [recovered $leaky] alpha] [dict get $known alpha]
} -result 1

test parameters-offset-sign {a negative offset comes back negative} -body {
    near [dict get [recovered [dict replace $known vos -3e-4]] vos] -3e-4
} -result 1

test parameters-rx-sign {RX currents read with the wrong sign give a negative RX and fail} -body {
    lassign [ideal_logs $known] dac passive core
    model::parameters $dac [string map {"ix = -" "ix = " "ix = " "ix = -"} $passive] $core 0.5
} -returnCodes error -match glob -result {rx comes out as -*}

test parameters-missing-code {a ladder reading missing at one code fails} -body {
    lassign [ideal_logs $known] dac passive core
    set start [string first "reading z_down\ncode = 7." $passive]
    set end [string first "Doing analysis" $passive $start]
    model::parameters $dac [string replace $passive $start $end] $core 0.5
} -returnCodes error -result {no load reading at gain code 7}

test parameters-missing-dac {a DAC reading missing at code 63 fails} -body {
    lassign [ideal_logs $known] dac passive core
    set start [string first "reading dac\ncode = 6.3" $dac]
    set end [string first "Doing analysis" $dac $start]
    model::parameters [string replace $dac $start $end] $passive $core 0.5
} -returnCodes error -result {no DAC reading at code 63}

test readings-garbled {a value that does not parse fails} -body {
    model::readings "reading core_zero\nzp = 4.2e-01x\nzn = 0.42\n" core_zero
} -returnCodes error -match glob -result {cannot read 'zp = 4.2e-01x'*}

test readings-nan {a value of nan fails} -body {
    model::readings "reading poles\nf_core = nan\nf_buffer = 1e6\n" poles
} -returnCodes error -match glob -result {cannot read*}

test readings-split {a note printed inside a record closes it, so the field is missing} -body {
    model::reading "reading core_zero\nzp = 0.42\nzn =Note: Starting dynamic gmin stepping\n" \
        core_zero {zp zn}
} -returnCodes error -result {reading 'core_zero' has no zn}

test readings-two {two records under one tag are two readings, others ignored} -body {
    model::readings "reading z_up\ncode = 1\nreading rx_up\nvx = 1\nreading z_up\ncode = 2\nzp = 3\n" z_up
} -result {{code 1} {code 2 zp 3}}

test reading-none {a tag that never appears fails} -body {
    model::reading "reading poles\nf_core = 1e6\n" wake {t50}
} -returnCodes error -result {expected one 'wake' reading, found 0}

test errors-sign {a model above the transistors gives a positive error, in percent of 0.8 V} -body {
    model::errors [dict create {16 32} {out 0.400}] [dict create {16 32} 0.404]
} -result {{16 32} 0.5000000000000004}

test errors-missing {a transistor pair the model did not run fails} -body {
    model::errors [dict create {16 32} {out 0.4} {31 63} {out -0.1}] [dict create {16 32} 0.4]
} -returnCodes error -result {no model output at codes 31 63}

test worst-first {the larger error is kept with its sign, found first} -body {
    model::worst [dict create {16 32} -0.3 {31 63} 0.2]
} -result -0.3

test worst-second {the larger error is kept with its sign, found second} -body {
    model::worst [dict create {16 32} 0.2 {31 63} -0.3]
} -result -0.3

test worst-empty {no comparison fails} -body {
    model::worst [dict create]
} -returnCodes error -result {no comparison to judge}

test output-known {the runner's difference line is read} -body {
    model::model_output "outp = 6.1e-01\nout = 3.963400000e-01\noutn = 2.2e-01\n"
} -result 3.963400000e-01

test output-missing {a runner that printed no out line fails} -body {
    model::model_output "outp = 6.1e-01\n"
} -returnCodes error -result {expected one 'out' line from the model, found 0}

test output-nan {a NaN output fails} -body {
    model::model_output "out = nan\n"
} -returnCodes error -result {model output 'nan' is not a number}

test output-twice {two out lines fail} -body {
    model::model_output "out = 0.1\nout = 0.2\n"
} -returnCodes error -result {expected one 'out' line from the model, found 2}

test chip-missing-pair {a transistor run missing the far pair fails} -body {
    model::chip_results [block chip [dict create gain 16 offset 32 vin 0.01 common 0.95 out 0.396]]
} -returnCodes error -result {no transistor reading at codes 31 63}

test alter-code {a code sets each bit's source to the supply or to zero} -setup {
    set ::env(SIGNOFF_VDD) 1.62
} -body {
    model::alter_code g 5 5
} -result {{alter vg0 dc=1.62} {alter vg1 dc=0} {alter vg2 dc=1.62} {alter vg3 dc=0} {alter vg4 dc=0}}

test setting-missing {a corner setting that is not a number fails} -setup {
    set ::env(SIGNOFF_VREF) half
} -body {
    model::setting VREF
} -returnCodes error -result {SIGNOFF_VREF is not set to a number}

cleanupTests
