# stab bench: every loop broken where its feedback returns to a gate, double injection

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval stab {
    variable sweep "dec 40 1 2g"

    # loop name, then each probe as instance path, tag and injection sign
    variable schematic_loops {
        conv_dm {{xdut.xcore.xconvp x 1} {xdut.xcore.xconvn x -1}}
        conv_cm {{xdut.xcore.xconvp x 1} {xdut.xcore.xconvn x 1}}
        buf_p {{xdut.xbufp out 1}}
        buf_n {{xdut.xbufn out 1}}
        iref {{xdut.xdac ref 1}}
    }
    variable core_loops {
        conv_dm {{xdut.xcore xp 1} {xdut.xcore xn -1}}
        conv_cm {{xdut.xcore xp 1} {xdut.xcore xn 1}}
        buf_p {{xdut.xbufp out 1}}
        buf_n {{xdut.xbufn out 1}}
        iref {{xdut.xdac ref 1}}
    }
}

# netlist lines with continuations joined
proc stab::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# drain, gate, source, bulk and model of a MOS line in lower case, or "" for any other line
# A kit MOS is a subcircuit instance (X name d g s b model params), so the model is
# the last word before the parameters, and only four-terminal fets count.
proc stab::device {line} {
    regsub {\s\$.*$} $line "" line
    regsub -all {\s*=\s*} $line "=" line
    set words [regexp -all -inline {\S+} [string tolower $line]]
    switch -- [string index [lindex $words 0] 0] {
        x {
            set model_index [expr {[llength $words] - 1}]
            for {set index 1} {$index < [llength $words]} {incr index} {
                if {[string first = [lindex $words $index]] >= 0} {
                    set model_index [expr {$index - 1}]
                    break
                }
            }
            if {$model_index != 5 || ![string match *fet* [lindex $words 5]]} {
                return ""
            }
        }
        m {
            if {[llength $words] < 6} {
                return ""
            }
        }
        default {
            return ""
        }
    }
    lrange $words 1 5
}

proc stab::gate {line} {
    lindex [device $line] 1
}

# first and last line index of every subcircuit, by lower-case name
proc stab::subckts {lines} {
    set found [dict create]
    set name ""
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                set name [lindex $words 1]
                set first $index
            }
            .ends {
                if {$name ne ""} {
                    dict set found $name [list $first $index]
                    set name ""
                }
            }
        }
        incr index
    }
    return $found
}

# line indices of the one MOS in a subcircuit whose gate is the given net
# A drawn device comes as fingers, which share drain, source, bulk and model and so
# count as one MOS. Extraction may swap drain and source from finger to finger. Any
# other device on the net is a second connection.
proc stab::find {lines subckts subckt net} {
    if {![dict exists $subckts $subckt]} {
        error "netlist holds no subckt $subckt"
    }
    lassign [dict get $subckts $subckt] first last
    set matches {}
    set devices {}
    for {set index $first} {$index <= $last} {incr index} {
        set device [device [lindex $lines $index]]
        if {[lindex $device 1] eq [string tolower $net]} {
            lappend matches $index
            lassign $device drain gate source bulk model
            set key [list [lsort [list $drain $source]] $bulk $model]
            if {$key ni $devices} {
                lappend devices $key
            }
        }
    }
    if {[llength $devices] != 1} {
        error "expected one MOS with gate $net in subckt $subckt, found [llength $devices]"
    }
    return $matches
}

# break points as subcircuit, gate net and tag; the drawn core holds both X loops itself
proc stab::breaks {subckts} {
    if {[dict exists $subckts core]} {
        set conveyor {{core xp xp} {core xn xn}}
    } else {
        set conveyor {{conveyor x x}}
    }
    concat $conveyor {{buffer out out} {trim_dac rref_top ref}}
}

# copy of the netlist with a 0 V probe and a current injection at every break point
# The gate moves to a new node stab_TAG, the probe runs from it back to the old net,
# and the injection enters the old net.
proc stab::probe {text} {
    set lines [lines $text]
    set subckts [subckts $lines]
    set inserts [dict create]
    foreach point [breaks $subckts] {
        lassign $point subckt net tag
        set indices [find $lines $subckts $subckt $net]
        foreach name [list stab_$tag vstab_$tag istab_$tag] {
            lassign [dict get $subckts $subckt] first last
            foreach line [lrange $lines $first $last] {
                if {[lsearch -exact [regexp -all -inline {\S+} [string tolower $line]] $name] >= 0} {
                    error "name $name is already taken in subckt $subckt"
                }
            }
        }
        foreach index $indices {
            regexp {^(\s*\S+\s+\S+\s+)(\S+)(.*)$} [lindex $lines $index] -> head old tail
            lset lines $index "${head}stab_$tag$tail"
        }
        dict lappend inserts [lindex [dict get $subckts $subckt] 1] \
            "vstab_$tag stab_$tag $old dc 0 ac 0" "istab_$tag 0 $old dc 0 ac 0"
    }
    set probed {}
    set index 0
    foreach line $lines {
        if {[dict exists $inserts $index]} {
            lappend probed {*}[dict get $inserts $index]
        }
        lappend probed $line
        incr index
    }
    list [join $probed \n] [dict exists $subckts core]
}

# one deck with two ac runs a loop, each written to its own file
proc stab::deck {root netlist has_core loops} {
    variable sweep
    set lines [list "haucia loops broken at their gates" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $netlist"]
    if {!$has_core} {
        lappend lines ".include [file join $root spice core.spice]"
    }
    lappend lines ".include [file join $root spice haucia.spice]" \
        ".include [file join $root benches fixture.spice]" \
        "vdd_src vdd_pin 0 {vdd}" \
        "ven en_pin 0 {vdd}" \
        "vexc_src exc 0 {vexc}" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames"
    dict for {loop probes} $loops {
        foreach run {v i} {
            set vectors {}
            foreach probe $probes {
                lassign $probe path tag sign
                lappend lines "alter @$run.$path.${run}stab_$tag\[acmag\]=$sign"
                lappend vectors "v($path.stab_$tag)" "v.$path.vstab_$tag#branch"
            }
            lappend lines "destroy all" "ac $sweep" \
                "wrdata [data_file $loop $run] [join $vectors]"
            foreach probe $probes {
                lassign $probe path tag sign
                lappend lines "alter @$run.$path.${run}stab_$tag\[acmag\]=0"
            }
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

proc stab::data_file {loop run} {
    file join $::env(SIGNOFF_DIR) stab_${loop}_$run.txt
}

# frequency and complex columns of a wrdata file
proc stab::read_data {path columns} {
    if {![file exists $path]} {
        error "no ngspice output [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [lrange [split [string trim $text] \n] 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 1 + 2 * $columns} {
            error "cannot read '$line' in [file tail $path]"
        }
        foreach value $values {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "cannot read '$line' in [file tail $path]"
            }
        }
        set row [list [lindex $values 0]]
        for {set column 0} {$column < $columns} {incr column} {
            lappend row [lrange $values [expr {1 + 2 * $column}] [expr {2 + 2 * $column}]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "no data in [file tail $path]"
    }
    return $rows
}

# complex arithmetic on {re im}
proc stab::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc stab::add {args} {
    set re 0.0
    set im 0.0
    foreach value $args {
        set re [expr {$re + [lindex $value 0]}]
        set im [expr {$im + [lindex $value 1]}]
    }
    list $re $im
}

proc stab::scale {factor a} {
    list [expr {$factor * [lindex $a 0]}] [expr {$factor * [lindex $a 1]}]
}

proc stab::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# loop gain from the probe node voltage of the voltage run and the probe current of the
# current run, both for a unit injection (Middlebrook's general result)
# Tv = (1 - v) / v and Ti = -(1 + i) / i, and T = (Tv Ti - 1) / (Tv + Ti + 2) is
# written over common denominators, because i is near zero at an ideal gate.
proc stab::loop_gain {v i} {
    set voltage_numerator [add {1 0} [scale -1 $v]]
    set current_numerator [scale -1 [add {1 0} $i]]
    set numerator [add [mul $voltage_numerator $current_numerator] [scale -1 [mul $v $i]]]
    set denominator [add [mul $voltage_numerator $i] [mul $v $current_numerator] [scale 2 [mul $v $i]]]
    div $numerator $denominator
}

# loop gain against frequency from both runs of one loop; several probes are combined
# by their injection signs into one mode
proc stab::response {voltage_rows current_rows signs} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "voltage and current runs differ in length"
    }
    set count [llength $signs]
    set response {}
    foreach vrow $voltage_rows irow $current_rows {
        if {[lindex $vrow 0] != [lindex $irow 0]} {
            error "voltage and current runs differ in frequency"
        }
        set v {0 0}
        set i {0 0}
        set column 1
        foreach sign $signs {
            set v [add $v [scale [expr {double($sign) / $count}] [lindex $vrow $column]]]
            set i [add $i [scale [expr {double($sign) / $count}] [lindex $irow [expr {$column + 1}]]]]
            incr column 2
        }
        lappend response [list [lindex $vrow 0] [loop_gain $v $i]]
    }
    return $response
}

# low-frequency gain in dB, unity crossing and phase margin of a loop gain
proc stab::margin {response} {
    set previous ""
    set turns 0
    foreach point $response {
        lassign $point frequency gain
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous eq ""} {
            if {$magnitude <= 1} {
                error "loop gain [format %.3g $magnitude] at [format %g $frequency] Hz is below unity"
            }
            if {abs($phase) >= 90} {
                error "loop phase [format %.1f $phase] deg at [format %g $frequency] Hz: the feedback is not negative"
            }
            set low_db [expr {20 * log10($magnitude)}]
        } else {
            lassign $previous last_frequency last_magnitude last_phase
            set phase [expr {$phase + 360 * $turns}]
            while {$phase - $last_phase > 180} {
                set phase [expr {$phase - 360}]
                incr turns -1
            }
            while {$phase - $last_phase < -180} {
                set phase [expr {$phase + 360}]
                incr turns
            }
            if {$magnitude < 1} {
                set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set crossing [expr {exp(log($last_frequency) + $share * (log($frequency) - log($last_frequency)))}]
                set margin [expr {180 + $last_phase + $share * ($phase - $last_phase)}]
                # A phase that rises by a turn comes from a pair of right half plane poles of
                # an inner loop left closed, so only a lag is read as margin.
                while {$margin > 180} {
                    set margin [expr {$margin - 360}]
                }
                return [dict create low_db $low_db crossing $crossing margin $margin]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "loop gain does not reach unity below [format %g [lindex $response end 0]] Hz"
}

proc stab::simulate {root} {
    set channel [open $::env(SIGNOFF_NETLIST)]
    set text [read $channel]
    close $channel
    lassign [probe $text] probed has_core
    variable schematic_loops
    variable core_loops
    set loops [expr {$has_core ? $core_loops : $schematic_loops}]

    set netlist [file join $::env(SIGNOFF_DIR) stab_cells.spice]
    set channel [open $netlist w]
    puts $channel $probed
    close $channel
    set deck [file join $::env(SIGNOFF_DIR) stab.sp]
    set channel [open $deck w]
    puts $channel [deck $root $netlist $has_core $loops]
    close $channel
    dict for {loop probes} $loops {
        file delete [data_file $loop v] [data_file $loop i]
    }

    set failed [catch {exec ngspice -b $deck 2>@1} log]
    set channel [open [file join $::env(SIGNOFF_DIR) stab.log] w]
    puts $channel $log
    close $channel
    if {$failed} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    if {[regexp -line {^.*(?:[Ee]rror|ERROR).*$} $log line]} {
        error "ngspice reported: $line"
    }

    set results [dict create]
    dict for {loop probes} $loops {
        set signs {}
        foreach probe $probes {
            lappend signs [lindex $probe 2]
        }
        set columns [expr {2 * [llength $probes]}]
        set response [response [read_data [data_file $loop v] $columns] \
            [read_data [data_file $loop i] $columns] $signs]
        if {[catch {margin $response} result]} {
            error "$loop: $result"
        }
        dict set results $loop $result
    }
    return $results
}

proc stab::main {root} {
    set results [simulate $root]
    set channel [open [file join $::env(SIGNOFF_DIR) stab_margins.txt] w]
    dict for {loop result} $results {
        puts $channel [format "%-8s %8.2f dB %10.4g Hz %7.2f deg" $loop \
            [dict get $result low_db] [dict get $result crossing] [dict get $result margin]]
    }
    close $channel
    set margin {}
    dict for {loop result} $results {
        dict set margin $loop [dict get $result margin]
    }
    puts "conv_pm_deg = [expr {min([dict get $margin conv_dm], [dict get $margin conv_cm])}]"
    puts "conv_loop_db = [dict get $results conv_dm low_db]"
    puts "buf_pm_deg = [expr {min([dict get $margin buf_p], [dict get $margin buf_n])}]"
    puts "iref_pm_deg = [dict get $margin iref]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stab::main $root} message]} {
        puts stderr "stab bench: $message"
        exit 1
    }
}
