package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] haucia-stab-[pid]]
source [file join $root benches stab.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# run the stab bench as signoff does, on a netlist of stand-in cells
# The result holds the exit status, the figures and the output. A fake ngspice, if
# given, is a shell script placed ahead of the real one on the path.
proc bench {cells params {fake ""}} {
    set work [file join $::scratch run-[incr ::run]]
    file mkdir $work
    set netlist ""
    foreach name [concat stab_cells $cells] {
        append netlist [read_file [file join $::here cases $name.spice]] \n
    }
    write_file [file join $work cells.spice] $netlist
    set header [list ".temp 27" ".param vdd=1.8 vexc=1.9 vref=0.5"]
    dict for {name value} $params {
        lappend header ".param $name=$value"
    }
    write_file [file join $work header.spice] [join $header \n]
    write_file [file join $work .spiceinit] "set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\n"

    set settings [dict create SIGNOFF_HEADER [file join $work header.spice] \
        SIGNOFF_NETLIST [file join $work cells.spice] SIGNOFF_DIR $work \
        SIGNOFF_CORNER tt SPICE_USERINIT_DIR $work PATH $::env(PATH)]
    if {$fake ne ""} {
        file mkdir [file join $work bin]
        write_file [file join $work bin ngspice] "#!/bin/sh\n$fake"
        file attributes [file join $work bin ngspice] -permissions 0755
        dict set settings PATH [file join $work bin]:$::env(PATH)
    }
    set saved [dict create]
    dict for {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set status [catch {exec tclsh [file join $::root benches stab.tcl] 2>@1} output]
    dict for {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    dict create status $status figures $figures output $output work $work
}

proc figure {result name} {
    set figures [dict get $result figures]
    if {[dict exists $figures $name]} {
        return [dict get $figures $name]
    }
    return missing
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# analytic loops
proc complex_gain {gain p1 p2 frequency} {
    stab::div [list $gain 0] [stab::mul [list 1 [expr {$frequency / $p1}]] [list 1 [expr {$frequency / $p2}]]]
}

# phase margin of a loop gain given as a command on frequency, on a fine grid
proc margin_of {command} {
    set last_phase 0.0
    for {set step 0} {$step <= 9 * 1000} {incr step} {
        lassign [{*}$command [expr {pow(10, $step / 1000.0)}]] re im
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        while {$phase - $last_phase > 180} {
            set phase [expr {$phase - 360}]
        }
        while {$phase - $last_phase < -180} {
            set phase [expr {$phase + 360}]
        }
        if {hypot($re, $im) < 1} {
            return [expr {180 + $phase}]
        }
        set last_phase $phase
    }
    error "no unity crossing"
}

# two-pole margin in closed form, with the crossing found by bisection
proc two_pole {gain p1 p2} {
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + pow($middle / $p1, 2)) * (1 + pow($middle / $p2, 2)))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {180 - (atan($low / $p1) + atan($low / $p2)) * 180 / acos(-1)}
}

# T = gain (1 + s/zero) / ((1 + s/p1) (1 + s/lag) (1 + s/p2)), the conveyor stand-in with its lag-lead
proc lagged_gain {gain p1 lag zero p2 frequency} {
    set numerator [list $gain [expr {$gain * $frequency / $zero}]]
    set denominator [stab::mul [stab::mul [list 1 [expr {$frequency / $p1}]] [list 1 [expr {$frequency / $lag}]]] \
        [list 1 [expr {$frequency / $p2}]]]
    stab::div $numerator $denominator
}

# margin at the crossing, least margin above unity gain and closed-loop peaking of a loop
# gain given as a command on frequency, on a fine grid with the phase as a sum of angles
proc figures_of {command phase_command} {
    set inband 180.0
    set peak 0.0
    for {set step 0} {$step <= 9 * 2000} {incr step} {
        set frequency [expr {pow(10, $step / 2000.0)}]
        lassign [{*}$command $frequency] re im
        set magnitude [expr {hypot($re, $im)}]
        set closed [stab::div [list $re $im] [list [expr {1 + $re}] $im]]
        set closed [expr {hypot([lindex $closed 0], [lindex $closed 1])}]
        if {$step == 0} {
            set first $closed
        }
        set peak [expr {max($peak, 20 * log10($closed / $first))}]
        set phase [{*}$phase_command $frequency]
        if {$magnitude < 1} {
            return [dict create margin [expr {180 + $phase}] inband [expr {min($inband, 180 + $phase)}] peak $peak]
        }
        set inband [expr {min($inband, 180 + $phase)}]
    }
    error "no unity crossing"
}

proc lagged_phase {p1 lag zero p2 frequency} {
    expr {(atan($frequency / $zero) - atan($frequency / $p1) - atan($frequency / $lag)
        - atan($frequency / $p2)) * 180 / acos(-1)}
}

# the loop gain read from the closed-loop response of the buffer stand-in, H / (1 - H)
proc closed_loop_gain {gain p1 p2 signal_pole frequency} {
    set loop [complex_gain $gain $p1 $p2 $frequency]
    set closed [stab::div [stab::div $loop [stab::add {1 0} $loop]] [list 1 [expr {$frequency / $signal_pole}]]]
    stab::div $closed [stab::add {1 0} [stab::scale -1 $closed]]
}

# divider of the conveyor stand-in's drive resistance into its X load
proc divider {load drive} {
    expr {double($load) / ($load + $drive)}
}

proc parallel {args} {
    set conductance 0.0
    foreach resistance $args {
        set conductance [expr {$conductance + 1.0 / $resistance}]
    }
    expr {1 / $conductance}
}

set case {conv_a0 1000 conv_p1 10k conv_p2 10meg conv_rdrive 1k conv_rgate 2k conv_share -0.5
    conv_lagp 1meg conv_lagz 1meg
    buf_a0 1000 buf_p1 10k buf_signal_pole 5meg bufp_p2 40meg bufn_p2 20meg
    iref_a0 1000 iref_p1 10k iref_p2 5meg}
set schematic {stab_core_schematic stab_conveyor stab_buffer stab_trim_dac}
set flat {stab_core stab_buffer stab_trim_dac}

# In differential mode X sees the gate resistance and half of RX (three 667 ohm units),
# or half of the 2.5 units that stand in for the second gain range.
set dm_gain [expr {1000 * [divider [parallel 2000 2001] 1000]}]
set range2_gain [expr {1000 * [divider [parallel 2000 [expr {1.25 * 667}]] 1000]}]
set cm_gain [expr {1000 * [divider 2000 1000]}]

# closed-loop peaking of the differential two-pole loop
set dm_peak [dict get [figures_of [list complex_gain $dm_gain 1e4 1e7] {apply {frequency {
    expr {-(atan($frequency / 1e4) + atan($frequency / 1e7)) * 180 / acos(-1)}}}}] peak]

test stab-known {differential mode and buffer N the worse, gate loading included} -body {
    set result [bench $schematic $case]
    list [dict get $result status] \
        [near [figure $result conv_pm_deg] [two_pole $dm_gain 1e4 1e7] 0.5] \
        [near [figure $result conv_inband_deg] [two_pole $dm_gain 1e4 1e7] 0.5] \
        [near [figure $result conv_loop_db] [expr {20 * log10($dm_gain)}] 0.1] \
        [near [figure $result conv_pm_range2_deg] [two_pole $range2_gain 1e4 1e7] 0.5] \
        [near [figure $result conv_loop_range2_db] [expr {20 * log10($range2_gain)}] 0.1] \
        [near [figure $result xy_peak_db] $dm_peak 0.05] \
        [near [figure $result buf_pm_deg] [two_pole 1000 1e4 2e7] 0.5] \
        [near [figure $result iref_pm_deg] [two_pole 1000 1e4 5e6] 0.5]
} -result {0 1 1 1 1 1 1 1 1}

test stab-known-values {the known case has margins and gains apart, so a swap would show} -body {
    list [expr {[two_pole $range2_gain 1e4 1e7] - [two_pole $dm_gain 1e4 1e7] > 3}] \
        [expr {20 * log10($dm_gain / $range2_gain) > 2}]
} -result {1 1}

test stab-inband {a lag-lead in the loop dips its phase in band, well short of the crossing} -body {
    set params [dict merge $case {conv_a0 80000 conv_p1 1k conv_lagp 10k conv_lagz 300k conv_p2 100meg}]
    set poles {1e3 1e4 3e5 1e8}
    set dm [figures_of [list lagged_gain [expr {80000 * [divider [parallel 2000 2001] 1000]}] {*}$poles] \
        [list lagged_phase {*}$poles]]
    set cm [figures_of [list lagged_gain [expr {0.5 * 80000 * [divider 2000 1000]}] {*}$poles] \
        [list lagged_phase {*}$poles]]
    set result [bench $schematic $params]
    list [dict get $result status] \
        [near [figure $result conv_inband_deg] [dict get $dm inband] 0.5] \
        [near [figure $result conv_pm_deg] [expr {min([dict get $dm margin], [dict get $cm margin])}] 0.5] \
        [near [figure $result xy_peak_db] [dict get $dm peak] 0.05] \
        [expr {[dict get $cm margin] - [dict get $dm inband] > 20}] [expr {[dict get $dm peak] > 0.5}]
} -result {0 1 1 1 1 1}

test stab-swapped {common mode and buffer P the worse} -body {
    set result [bench $schematic [dict merge $case {conv_share 1 bufp_p2 15meg bufn_p2 40meg iref_p2 60meg}]]
    list [dict get $result status] \
        [near [figure $result conv_pm_deg] [two_pole [expr {2 * $cm_gain}] 1e4 1e7] 0.5] \
        [near [figure $result conv_loop_db] [expr {20 * log10($dm_gain)}] 0.1] \
        [near [figure $result buf_pm_deg] [two_pole 1000 1e4 1.5e7] 0.5] \
        [near [figure $result iref_pm_deg] [two_pole 1000 1e4 6e7] 0.5]
} -result {0 1 1 1 1}

test stab-modes-differ {the two modes of the known case are 5 degrees apart or more} -body {
    expr {[two_pole [expr {0.5 * $cm_gain}] 1e4 1e7] - [two_pole $dm_gain 1e4 1e7] > 5}
} -result 1

test stab-once {each figure is printed exactly once} -body {
    set figures [dict get [bench $schematic $case] figures]
    list [lsort [dict keys $figures]] [lsort -unique [lmap {name values} $figures {llength $values}]]
} -result {{buf_pm_deg conv_gm_db conv_inband_deg conv_loop_db conv_loop_range2_db conv_pm_deg conv_pm_range2_deg iref_pm_deg xy_peak_db} 1}

test stab-broken-not-closed {the buffer is read by its broken loop, not by H / (1 - H)} -body {
    set params [dict merge $case {bufp_p2 15meg bufn_p2 15meg buf_signal_pole 2meg}]
    set broken [two_pole 1000 1e4 1.5e7]
    set closed [margin_of [list closed_loop_gain 1000 1e4 1.5e7 2e6]]
    set result [bench $schematic $params]
    list [near [figure $result buf_pm_deg] $broken 0.5] [expr {abs($closed - $broken) > 10}]
} -result {1 1}

test stab-double-injection {a voltage injection alone would misread the loaded X loop} -body {
    # Tv = (Y11 + Y21) / Y22 against T = Y21 / (Y11 + Y22) for the differential load
    set voltage_gain [expr {(1.0 / 2000 + 1000.0 / 1000) / (1.0 / 1000 + 1.0 / 2001)}]
    set result [bench $schematic $case]
    list [near [figure $result conv_loop_db] [expr {20 * log10($dm_gain)}] 0.1] \
        [expr {abs(20 * log10($voltage_gain / $dm_gain)) > 1}]
} -result {1 1}

test stab-core {the flat core form, probed at its xp and xn gates, RX scaled in place} -body {
    set result [bench $flat $case]
    list [dict get $result status] \
        [near [figure $result conv_pm_deg] [two_pole $dm_gain 1e4 1e7] 0.5] \
        [near [figure $result conv_loop_db] [expr {20 * log10($dm_gain)}] 0.1] \
        [near [figure $result conv_loop_range2_db] [expr {20 * log10($range2_gain)}] 0.1] \
        [near [figure $result xy_peak_db] $dm_peak 0.05] \
        [near [figure $result buf_pm_deg] [two_pole 1000 1e4 2e7] 0.5]
} -result {0 1 1 1 1 1}

test stab-no-core {a netlist without a core fails} -body {
    set result [bench {stab_conveyor stab_buffer stab_trim_dac} $case]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*no subckt core*" [dict get $result output]]
} -result {1 0 1}

test stab-core-common {the flat core form with common mode the worse} -body {
    set result [bench $flat [dict merge $case {conv_share 1}]]
    near [figure $result conv_pm_deg] [two_pole [expr {2 * $cm_gain}] 1e4 1e7] 0.5
} -result 1

test stab-at-reaches {a value the header sets for an input reaches the deck over the defaults} -body {
    set result [bench $schematic [dict merge $case {vin 0.0042}]]
    set deck [read_file [file join [dict get $result work] stab_rx6.sp]]
    set defaults [lsearch -regexp [split $deck \n] {defaults\.spice$}]
    set header [lsearch -regexp [split $deck \n] {header\.spice$}]
    list [dict get $result status] [expr {$defaults >= 0 && $defaults < $header}]
} -result {0 1}

test stab-missing {a buffer with no gate on OUT fails} -body {
    set result [bench {stab_core_schematic stab_conveyor stab_buffer_missing stab_trim_dac} $case]
    list [dict get $result status] [figure $result buf_pm_deg] \
        [string match "*expected one MOS with gate out in subckt buffer, found 0*" [dict get $result output]]
} -result {1 missing 1}

test stab-doubled {a conveyor with a second device on X fails} -body {
    set result [bench {stab_core_schematic stab_conveyor_doubled stab_buffer stab_trim_dac} $case]
    list [dict get $result status] [figure $result conv_pm_deg] \
        [string match "*expected one MOS with gate x in subckt conveyor, found 2*" [dict get $result output]]
} -result {1 missing 1}

test stab-no-dac {a netlist without the trim DAC fails} -body {
    set result [bench {stab_core_schematic stab_conveyor stab_buffer} $case]
    list [dict get $result status] [string match "*no subckt trim_dac*" [dict get $result output]]
} -result {1 1}

test stab-ngspice-silent {an ngspice that writes nothing fails} -body {
    set result [bench $schematic $case "exit 0"]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*no ngspice output*" [dict get $result output]]
} -result {1 0 1}

test stab-ngspice-garbled {garbled ngspice output fails} -body {
    set fake {for file in $(sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$2"); do
    printf 'frequency v\n1.0 nan 0 0 0 0 0\n2.0 1 0 0 0 0 0\n' > "$file"
done}
    set result [bench $schematic $case $fake]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*cannot read*" [dict get $result output]]
} -result {1 0 1}

test stab-ngspice-failed {an ngspice that exits non-zero fails} -body {
    set result [bench $schematic $case "echo 'Error: no such model'; exit 1"]
    list [dict get $result status] [dict size [dict get $result figures]] \
        [string match "*ngspice failed*" [dict get $result output]]
} -result {1 0 1}

test stab-positive-feedback {a loop that starts near 180 degrees fails} -body {
    set result [bench $schematic [dict merge $case {conv_share -3}]]
    list [dict get $result status] [string match "*conv_cm*not negative*" [dict get $result output]]
} -result {1 1}

# gate search on single lines
test gate-kit {a kit MOS line gives its gate in lower case} -body {
    stab::gate "XM2 drain2 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6"
} -result x

test gate-spaced {parameters written with spaces around = are still parameters} -body {
    stab::gate "XMIN mirror OUT tail tail sky130_fd_pr__pfet_01v8_lvt w = 14 l = 2"
} -result out

test gate-comment {a trailing comment is ignored} -body {
    stab::gate "xm first OUT tail tail sky130_fd_pr__pfet_01v8 w=1 l=1 \$ fet on OUT"
} -result out

test gate-not-fet {resistors, capacitors and cell instances have no gate} -body {
    list [stab::gate "xrz first nulling VSS sky130_fd_pr__res_high_po_0p35 l=5"] \
        [stab::gate "XCC nulling OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25"] \
        [stab::gate "xsinks0 bit0 unit NCAS VSS dac_unit"] \
        [stab::gate "xconvp INP xp ZSP ZP VDDA VSS NB PB NCAS PCAS PBC PPED conveyor"]
} -result {{} {} {} {}}

test gate-m-line {a plain MOS line counts too} -body {
    stab::gate "M1 d OUT s b nch w=1u l=1u"
} -result out

# fingers of one device
set fingers ".subckt core xp\nX1 d xp s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=3\nX2 s xp d VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=3\nX3 xp NCAS d7 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1\n.ends"

test find-fingers {fingers with drain and source swapped count as one MOS} -body {
    set lines [stab::lines $fingers]
    stab::find $lines [stab::subckts $lines] core xp
} -result {1 2}

test find-second {a device with another drain on the same gate net fails} -body {
    set lines [stab::lines [string map {"X2 s xp d" "X2 e xp d"} $fingers]]
    stab::find $lines [stab::subckts $lines] core xp
} -returnCodes error -result {expected one MOS with gate xp in subckt core, found 2}

test find-other-model {a finger of another model is another device} -body {
    set lines [stab::lines [string map {"X2 s xp d VSS sky130_fd_pr__nfet_01v8_lvt" "X2 s xp d VSS sky130_fd_pr__nfet_01v8"} $fingers]]
    stab::find $lines [stab::subckts $lines] core xp
} -returnCodes error -result {expected one MOS with gate xp in subckt core, found 2}

# a loop with a right half plane pole pair: the phase rises to 238 degrees at the crossing
proc rising {frequency} {
    set magnitude [expr {1e4 / pow($frequency / 1e3, 2)}]
    set phase [expr {238.0 * log10($frequency) / 5 * acos(-1) / 180}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# a loop whose phase follows a given curve of log frequency, gain falling 20 dB a decade
# from 100 dB
proc shaped {phase_command frequency} {
    set magnitude [expr {1e5 / $frequency}]
    set phase [expr {[{*}$phase_command [expr {log10($frequency)}]] * acos(-1) / 180}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

proc sampled {command} {
    set response {}
    for {set step 0} {$step <= 8 * 40} {incr step} {
        set frequency [expr {pow(10, $step / 40.0)}]
        lappend response [list $frequency [{*}$command $frequency]]
    }
    return $response
}

# -80 degrees, dipping to a given depth around 1 kHz, -120 at the 100 kHz crossing
proc dip {depth decade} {
    expr {-80 - 40 * min($decade / 5.0, 1) - ($depth - 104) * exp(-pow(($decade - 3) / 0.4, 2))}
}

test margin-rising {a phase that rises through +180 degrees above unity gain is an encirclement} -body {
    stab::margin [sampled rising]
} -returnCodes error -result {the loop encircles -1 (1 net turns of its phase past -180 deg above unity gain)}

test margin-inband {a phase that dips to -165 degrees in band gives 15 degrees in band} -body {
    set result [stab::margin [sampled {shaped {dip 165}}]]
    list [format %.1f [dict get $result inband]] [format %.1f [dict get $result margin]] \
        [format %.3g [dict get $result crossing]]
} -result {15.0 60.0 1e+05}

test margin-past {a phase that passes -180 degrees and returns above unity gain is no encirclement} -body {
    set result [stab::margin [sampled {shaped {dip 200}}]]
    list [format %.1f [dict get $result inband]] [format %.1f [dict get $result margin]]
} -result {-20.0 60.0}

test margin-past-crossing {a phase past -180 degrees at the crossing is an encirclement} -body {
    stab::margin [sampled {shaped {apply {decade {expr {-80 - 110 * min($decade / 5.0, 1)}}}}}]
} -returnCodes error -result {the loop encircles -1 (-1 net turns of its phase past -180 deg above unity gain)}

# three equal poles at 1 kHz and a gain of 4: the phase reaches -180 degrees at
# tan(60) kHz, where the gain is 4 / 8, a margin of 6.02 dB
proc three_pole {frequency} {
    set value {4 0}
    foreach pole {1 2 3} {
        set value [stab::div $value [list 1 [expr {$frequency / 1e3}]]]
    }
    return $value
}

test margin-gain {three equal poles give 6.02 dB of gain margin and 27.1 degrees of phase margin} -body {
    set result [stab::margin [sampled three_pole]]
    list [near [dict get $result gain_margin] 6.02 0.05] [near [dict get $result margin] 27.1 0.2]
} -result {1 1}

test margin-gain-bound {with no phase crossover the attenuation at the sweep's end bounds the gain margin} -body {
    format %.1f [dict get [stab::margin [sampled {complex_gain 1000 1e4 1e7}]] gain_margin]
} -result 40.0

# a loop gain that crosses unity three times, given by points of magnitude and phase
proc crossings {points} {
    set response {}
    foreach {frequency magnitude phase} $points {
        set radians [expr {$phase * acos(-1) / 180}]
        lappend response [list $frequency [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]]
    }
    return $response
}

test margin-worst-first {of three unity crossings the first and worst is read} -body {
    format %.1f [dict get [stab::margin [crossings {1 100 -10 10 0.5 -150 100 2 -100 1000 0.1 -110}]] margin]
} -result 48.3

test margin-worst-last {of three unity crossings the last and worst is read} -body {
    format %.1f [dict get [stab::margin [crossings {1 100 -10 10 0.5 -100 100 2 -120 1000 0.1 -170}]] margin]
} -result 48.4

# RX found as the chain of unit resistors from xp to xn
set chain ".subckt core xp xn\nX1 a xp VSS sky130_fd_pr__res_high_po_1p41 l=1.69\nX2 a b VSS sky130_fd_pr__res_high_po_1p41 l=1.69\nX3 b xn VSS sky130_fd_pr__res_high_po_1p41 l=1.69\nX4 a c VSS sky130_fd_pr__res_high_po_1p41 l=1.69\nX5 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.69\n.ends"

test rx-chain {units in order from xp, a branch and a dummy left out} -body {
    set lines [stab::lines $chain]
    stab::rx_chain $lines [stab::subckts $lines]
} -result {1 2 3}

test rx-fork {two parallel paths are not one chain} -body {
    set lines [stab::lines [string map {"X4 a c" "X4 a b"} $chain]]
    stab::rx_chain $lines [stab::subckts $lines]
} -returnCodes error -result {RX is not one chain of unit resistors from xp to xn at net a}

test rx-open {a chain that never reaches xn fails} -body {
    set lines [stab::lines [string map {"X3 b xn" "X3 b d"} $chain]]
    stab::rx_chain $lines [stab::subckts $lines]
} -returnCodes error -result {RX is not one chain of unit resistors from xp to xn at net xp}

test rx-count {scaling RX needs its six units} -body {
    stab::scale_rx [stab::lines $chain]
} -returnCodes error -result {RX holds 3 units where 6 were expected}

test rx-scaled {RX becomes two parallel strings of five units through its own nodes} -body {
    set units [lmap {first second} {a xp a b b d d e e f f xn} {
        string cat "X[incr unit] $first $second VSS sky130_fd_pr__res_high_po_1p41 l=1.69"
    }]
    set text ".subckt core xp xn\n[join $units \n]\n.ends"
    set scaled [lsearch -all -inline -regexp [stab::scale_rx [stab::lines $text]] {^xstab_rx}]
    list [llength $scaled] [lmap line $scaled {lrange $line 1 2}]
} -result {16 {{xp a} {a b} {b d} {b d} {d e} {d e} {e f} {f xn} {xp stab_rx_1} {stab_rx_1 stab_rx_2} {stab_rx_2 d} {stab_rx_2 d} {d stab_rx_4} {d stab_rx_4} {stab_rx_4 stab_rx_5} {stab_rx_5 xn}}}

test lines-continued {continuation lines are joined before the search} -body {
    stab::lines "XM2 d\n+ X s b\n+ sky130_fd_pr__nfet_01v8 w=1\n* note"
} -result {{XM2 d  X s b  sky130_fd_pr__nfet_01v8 w=1} {* note}}

test probe-insert {the probe and the injection go into the subckt, the gate onto the probe} -body {
    set text ".subckt conveyor Y X\nXM2 d X s b sky130_fd_pr__nfet_01v8 w=1\n.ends\n.subckt buffer IN OUT\nXMIN m OUT t t sky130_fd_pr__pfet_01v8 w=1\n.ends\n.subckt trim_dac rref_top\nxb d rref_top t t sky130_fd_pr__pfet_01v8 w=1\n.ends"
    lassign [stab::probe [stab::lines $text]] probed schematic
    list $schematic [lrange [split $probed \n] 0 4]
} -result {1 {{.subckt conveyor Y X} {XM2 d stab_x s b sky130_fd_pr__nfet_01v8 w=1} {vstab_x stab_x X dc 0 ac 0} {istab_x 0 X dc 0 ac 0} .ends}}

file delete -force $scratch
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "stab: $passed passed, $failed failed"
exit [expr {$failed > 0}]
