# model bench: block runs for the model's parameters, the model in Icarus, the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches netlist.tcl]

namespace eval model {
    variable fullscale 0.010
    # full-scale RX current, the step for every injection
    variable probe 2.5e-6
    variable level 5e-6
    variable span 0.8
    # Offset 0 at full scale would drive ZP to its rail, so the far pair sits at the top
    # of both trim ranges, as in the wake bench.
    variable pairs {{16 32} {31 63}}
    variable enable 1.0e-6
    variable sample 4.0e-6
    variable wake_step 0.1e-6
}

proc model::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || ![string is double -strict $::env(SIGNOFF_$name)]} {
        error "SIGNOFF_$name is not set to a number"
    }
    return $::env(SIGNOFF_$name)
}

proc model::code_sources {prefix node bits} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "v$prefix$bit $node$bit 0 {vdd * bit(${prefix}code, $bit)}"
    }
    return $lines
}

# ngspice lines that set a code on the sources made by code_sources
proc model::alter_code {prefix bits code} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines "alter v$prefix$bit dc=[expr {($code >> $bit) & 1 ? [setting VDD] : 0}]"
    }
    return $lines
}

# a tag line and the vectors under it, printed at full precision and read back by readings
proc model::report {tag names} {
    list "echo \"reading $tag\"" "print [join $names]"
}

# trim DAC with the bias: sink currents at three codes with ZSP and ZSN held near
# their level in the core, then its wake at the mid code
proc model::dac_deck {root} {
    variable wake_step
    set zs_level 1.0
    set lines [list "haucia trim dac for the model" {*}[netlist::includes $root] \
        ".func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}" \
        ".param ocode=32" \
        "vdd_src vdd 0 {vdd}" \
        "ven en 0 dc {vdd} pwl(0 0 $wake_step 0 [expr {$wake_step + 10e-9}] {vdd})" \
        "xbias vdd 0 en vdda nb pb ncas pcas pbc bias" \
        "xdac vref o0 o1 o2 o3 o4 o5 zsp zsn pped vdda 0 nb pb ncas pbc trim_dac" \
        "vref_src vref_drv 0 {vref}" \
        "rvref vref_drv vref 1k" \
        {*}[code_sources o o 6] \
        "vzsp zsp 0 $zs_level" \
        "vzsn zsn 0 $zs_level" \
        "cpped pped 0 40f" \
        ".control"]
    foreach code {0 32 63} {
        lappend lines {*}[alter_code o 6 $code] "op" \
            "let ip = -i(vzsp)" "let in = -i(vzsn)" "let pped = v(pped)" "let vdda = v(vdda)" \
            "let code = $code" \
            {*}[report dac {code ip in pped vdda}]
    }
    # the sum of both sinks follows the unit line, the last line to settle
    set start [expr {$wake_step + 5e-9}]
    lappend lines {*}[alter_code o 6 32] \
        "tran 2n [expr {$wake_step + 3e-6}] 0 10n" \
        "let sink = -i(vzsp) - i(vzsn)" \
        "meas tran final avg sink from=[expr {$wake_step + 2.8e-6}] to=[expr {$wake_step + 3e-6}]" \
        "let half = 0.5 * final" \
        "let most = 0.9 * final" \
        "meas tran t50 when sink=half cross=last" \
        "meas tran t90 when sink=most cross=last" \
        "let enable = $start" \
        {*}[report wake {enable t50 t90 final}] \
        ".endc" ".end"
    join $lines \n
}

# RX and both ladders at every gain code, with every conveyor current off and currents
# forced through them
proc model::passive_deck {root} {
    variable probe
    variable level
    set lines [list "haucia gain and load resistors for the model" {*}[netlist::includes $root] \
        ".func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}" \
        ".param gcode=16" \
        "vdda vdda 0 {vdd}" \
        "xcore inp inn zsp zsn zp zn vdda 0 0 vdda 0 vdda vdda vdda g0 g1 g2 g3 g4 core" \
        {*}[code_sources g g 5] \
        "vinp inp 0 {vexc / 2}" \
        "vinn inn 0 {vexc / 2}" \
        "* nodes inside the core are reached by their hierarchical names" \
        "vxn xcore.xn 0 {vexc / 2}" \
        "ixp 0 xcore.xp dc 0" \
        "* each Z node carries about its common-mode current" \
        "izp 0 zp dc $level" \
        "izn 0 zn dc $level" \
        ".control"]
    foreach {tag current} [list up $probe down [expr {-$probe}]] {
        lappend lines "alter ixp dc=$current" "op" \
            "let vx = v(xcore.xp) - v(xcore.xn)" "let ix = i(vxn)" \
            {*}[report rx_$tag {vx ix}]
    }
    for {set code 0} {$code < 32} {incr code} {
        lappend lines {*}[alter_code g 5 $code]
        foreach {tag sign} {up 1 down -1} {
            lappend lines "alter izp dc=[expr {$level + $sign * $probe}]" \
                "alter izn dc=[expr {$level - $sign * $probe}]" \
                "op" "let code = $code" "let zp = v(zp)" "let zn = v(zn)" \
                {*}[report z_$tag {code zp zn}]
        }
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# bias, core and both buffers, with the DAC replaced by its measured mid-code sinks
# and its PPED level, held against VDDA
proc model::core_deck {root dac} {
    variable fullscale
    variable probe
    set middle [dict get $dac 32]
    set pped [expr {[dict get $middle pped] - [dict get $middle vdda]}]
    set half [expr {$fullscale / 2}]
    set lines [list "haucia core for the model" {*}[netlist::includes $root] \
        ".func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}" \
        ".param gcode=16" \
        "vdd_src vdd 0 {vdd}" \
        "ven en 0 {vdd}" \
        "xbias vdd 0 en vdda nb pb ncas pcas pbc bias" \
        "xcore inp inn zsp zsn zp zn vdda 0 nb pb ncas pcas pbc pped g0 g1 g2 g3 g4 core" \
        "xbufp zp outp vdda 0 nb pb buffer" \
        "xbufn zn outn vdda 0 nb pb buffer" \
        "cloadp outp 0 2p" \
        "cloadn outn 0 2p" \
        "cwzp zp 0 15f" \
        "cwzn zn 0 15f" \
        "cwoutp outp 0 10f" \
        "cwoutn outn 0 10f" \
        "* bridge outputs through half an arm pair" \
        "vinp inp_drv 0 dc {vexc / 2} ac 0.5" \
        "vinn inn_drv 0 dc {vexc / 2} ac -0.5" \
        "rinp inp_drv inp 2.5k" \
        "rinn inn_drv inn 2.5k" \
        "vpped pped vdda $pped" \
        "isinkp zsp 0 [dict get $middle ip]" \
        "isinkn zsn 0 [dict get $middle in]" \
        "* nodes inside the core are reached by their hierarchical names" \
        "ixp 0 xcore.xp dc 0" \
        "ixn 0 xcore.xn dc 0" \
        {*}[code_sources g g 5] \
        ".control"]
    set vectors {vin zp zn outp outn xp xn}
    set measure [list "let vin = v(inp) - v(inn)" "let zp = v(zp)" "let zn = v(zn)" \
        "let outp = v(outp)" "let outn = v(outn)" "let xp = v(xcore.xp)" "let xn = v(xcore.xn)"]
    set common [setting VEXC]
    foreach {tag sign} {zero 0 plus 1 minus -1} {
        lappend lines "alter vinp dc=[expr {$common / 2 + $sign * $half}]" \
            "alter vinn dc=[expr {$common / 2 - $sign * $half}]" \
            "op" {*}$measure {*}[report core_$tag $vectors]
    }
    lappend lines "alter vinp dc=[expr {$common / 2}]" "alter vinn dc=[expr {$common / 2}]" \
        "alter ixp dc=$probe" "alter ixn dc=[expr {-$probe}]" \
        "op" {*}$measure {*}[report core_x $vectors] \
        "alter ixp dc=0" "alter ixn dc=0"
    lappend lines \
        "ac dec 40 10k 200Meg" \
        "let core = mag(v(zp) - v(zn))" \
        "let buffer = mag((v(outp) - v(outn)) / (v(zp) - v(zn)))" \
        "let core_corner = 0.70711 * core\[0\]" \
        "let buffer_corner = 0.70711 * buffer\[0\]" \
        "meas ac f_core when core=core_corner fall=1" \
        "meas ac f_buffer when buffer=buffer_corner fall=1" \
        {*}[report poles {f_core f_buffer}] \
        ".endc" ".end"
    join $lines \n
}

# the whole front end waking at full-scale input, as the wake bench drives it
proc model::chip_deck {root} {
    variable pairs
    variable enable
    variable sample
    set edge [expr {$enable + 10e-9}]
    set lines [list "haucia wake for the model" {*}[netlist::includes $root] \
        ".include [file join $root spice haucia.spice]" \
        ".include [file join $root benches fixture.spice]" \
        ".param vin=0.010" \
        "vdd_src vdd_pin 0 {vdd}" \
        "ven en_pin 0 pwl(0 0 $enable 0 $edge {vdd})" \
        "vexc_src exc_drv 0 pwl(0 0 $enable 0 $edge {vexc})" \
        "rexc exc_drv exc 1" \
        ".control"]
    foreach pair $pairs {
        lassign $pair gain offset
        lappend lines "alterparam gcode=$gain" "alterparam ocode=$offset" "reset" \
            "save v(outp) v(outn) v(inp) v(inn)" \
            "tran 5n [expr {$sample + 0.2e-6}] 0 20n" \
            "let vout = v(outp) - v(outn)" \
            "meas tran out find vout at=$sample" \
            "meas tran vin find v(inp) at=$sample" \
            "meas tran vinn find v(inn) at=$sample" \
            "let common = (vin + vinn) / 2" \
            "let vin = vin - vinn" \
            "let gain = $gain" "let offset = $offset" \
            {*}[report chip {gain offset vin common out}]
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# tagged readings from an ngspice log, each a dict of the numbers printed below its tag
proc model::readings {log tag} {
    set found {}
    set values {}
    set open 0
    foreach line [split $log \n] {
        if {[regexp {^reading (\S+)$} $line -> name]} {
            if {$open} {
                lappend found $values
            }
            set open [expr {$name eq $tag}]
            set values [dict create]
        } elseif {$open && [regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "cannot read '$line' under '$tag'"
            }
            dict set values $key $value
        } elseif {$open} {
            lappend found $values
            set open 0
        }
    }
    if {$open} {
        lappend found $values
    }
    return $found
}

# exactly one reading under a tag, with the fields asked for
proc model::reading {log tag fields} {
    set found [readings $log $tag]
    if {[llength $found] != 1} {
        error "expected one '$tag' reading, found [llength $found]"
    }
    set values [lindex $found 0]
    foreach field $fields {
        if {![dict exists $values $field]} {
            error "reading '$tag' has no $field"
        }
    }
    return $values
}

# DAC readings by code
proc model::dac_results {log} {
    set results [dict create]
    foreach values [readings $log dac] {
        foreach field {code ip in pped vdda} {
            if {![dict exists $values $field]} {
                error "reading 'dac' has no $field"
            }
        }
        dict set results [expr {int([dict get $values code])}] $values
    }
    foreach code {0 32 63} {
        if {![dict exists $results $code]} {
            error "no DAC reading at code $code"
        }
    }
    return $results
}

# load resistance at each gain code, the mean of both sides
proc model::rz_table {log} {
    variable probe
    set up [dict create]
    set down [dict create]
    foreach {tag table} {z_up up z_down down} {
        foreach values [readings $log $tag] {
            foreach field {code zp zn} {
                if {![dict exists $values $field]} {
                    error "reading '$tag' has no $field"
                }
            }
            dict set $table [expr {int([dict get $values code])}] $values
        }
    }
    set table {}
    for {set code 0} {$code < 32} {incr code} {
        if {![dict exists $up $code] || ![dict exists $down $code]} {
            error "no load reading at gain code $code"
        }
        set high [dict get $up $code]
        set low [dict get $down $code]
        set rz [expr {(([dict get $high zp] - [dict get $low zp])
            + ([dict get $low zn] - [dict get $high zn])) / (4 * $probe)}]
        if {$rz <= 0} {
            error "load at gain code $code is not positive"
        }
        lappend table $rz
    }
    return $table
}

# the model's parameters from the three block runs
proc model::parameters {dac_log passive_log core_log vref} {
    variable probe
    set dac [dac_results $dac_log]
    set wake [reading $dac_log wake {enable t50 t90 final}]
    set up [reading $passive_log rx_up {vx ix}]
    set down [reading $passive_log rx_down {vx ix}]
    set rx [expr {([dict get $up vx] - [dict get $down vx]) / ([dict get $up ix] - [dict get $down ix])}]

    set fields {vin zp zn outp outn xp xn}
    foreach tag {zero plus minus x} {
        set $tag [reading $core_log core_$tag $fields]
    }
    set poles [reading $core_log poles {f_core f_buffer}]
    set rz [rz_table $passive_log]
    set middle [lindex $rz 16]

    set difference {{reading first second} {expr {[dict get $reading $first] - [dict get $reading $second]}}}
    set step [expr {[dict get $plus vin] - [dict get $minus vin]}]
    set beta [expr {([apply $difference $plus xp xn] - [apply $difference $minus xp xn]) / $step}]

    # the X loop lets a little of the injected current into RX, so that share is taken off
    set into_rx [expr {([apply $difference $x xp xn] - [apply $difference $zero xp xn]) / $rx}]
    set z_step [expr {(([dict get $x zp] - [dict get $zero zp]) - ([dict get $x zn] - [dict get $zero zn])) / $middle}]
    set alpha [expr {-$z_step / (2 * ($probe - $into_rx))}]

    set sinks [dict get $dac 32]
    set sink_difference [expr {[dict get $sinks ip] - [dict get $sinks in]}]
    set sink_sum [expr {[dict get $sinks ip] + [dict get $sinks in]}]
    set vos [expr {[dict get $zero vin] - ([apply $difference $zero zp zn] / $middle + $sink_difference)
        * $rx / (2 * $alpha * $beta)}]
    set iped [expr {([dict get $zero zp] + [dict get $zero zn]) / (2 * $middle) + $sink_sum / 2}]

    set buffer_gain [expr {(([dict get $plus outp] - [dict get $minus outp]) / ([dict get $plus zp] - [dict get $minus zp])
        + ([dict get $plus outn] - [dict get $minus outn]) / ([dict get $plus zn] - [dict get $minus zn])) / 2}]
    set buffer_offset [expr {([dict get $zero outp] - $buffer_gain * [dict get $zero zp]
        + [dict get $zero outn] - $buffer_gain * [dict get $zero zn]) / 2}]

    set differences {}
    foreach code {0 32 63} {
        set values [dict get $dac $code]
        dict set differences $code [expr {[dict get $values ip] - [dict get $values in]}]
    }
    set iu [expr {([dict get $differences 63] - [dict get $differences 0]) / 126.0}]

    set t_wake [expr {[dict get $wake t50] - [dict get $wake enable]}]
    set tau_wake [expr {([dict get $wake t90] - [dict get $wake t50]) / log(5)}]

    foreach {name value} [list rx $rx alpha $alpha beta $beta iu $iu iped $iped \
        f_core [dict get $poles f_core] f_buffer [dict get $poles f_buffer] \
        t_wake $t_wake tau_wake $tau_wake buffer_gain $buffer_gain] {
        if {$value <= 0} {
            error "$name comes out as $value, not positive"
        }
    }
    set parameters [dict create rx $rx]
    for {set code 0} {$code < 32} {incr code} {
        dict set parameters rz$code [lindex $rz $code]
    }
    dict set parameters alpha $alpha
    dict set parameters beta $beta
    dict set parameters vos $vos
    dict set parameters vref $vref
    dict set parameters iu $iu
    dict set parameters idac_mid [dict get $differences 32]
    dict set parameters iped $iped
    dict set parameters buffer_gain $buffer_gain
    dict set parameters buffer_offset $buffer_offset
    dict set parameters f_core [dict get $poles f_core]
    dict set parameters f_buffer [dict get $poles f_buffer]
    dict set parameters t_wake $t_wake
    dict set parameters tau_wake $tau_wake
    return $parameters
}

proc model::write_parameters {path parameters comments} {
    set channel [open $path w]
    foreach comment $comments {
        puts $channel "# $comment"
    }
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

# transistor outputs by code pair
proc model::chip_results {log} {
    variable pairs
    set results [dict create]
    foreach values [readings $log chip] {
        foreach field {gain offset vin common out} {
            if {![dict exists $values $field]} {
                error "reading 'chip' has no $field"
            }
        }
        dict set results [list [expr {int([dict get $values gain])}] [expr {int([dict get $values offset])}]] $values
    }
    foreach pair $pairs {
        if {![dict exists $results $pair]} {
            error "no transistor reading at codes $pair"
        }
    }
    return $results
}

# the output that the runner prints
proc model::model_output {log} {
    set found [regexp -all -line -inline {^out = (\S+)$} $log]
    if {[llength $found] != 2} {
        error "expected one 'out' line from the model, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "model output '$value' is not a number"
    }
    return $value
}

# model against transistors, each in percent of the span
proc model::errors {chip model} {
    variable span
    set errors [dict create]
    dict for {pair values} $chip {
        if {![dict exists $model $pair]} {
            error "no model output at codes $pair"
        }
        dict set errors $pair [expr {100.0 * ([dict get $model $pair] - [dict get $values out]) / $span}]
    }
    return $errors
}

# the error of larger size, with its sign
proc model::worst {errors} {
    if {[dict size $errors] == 0} {
        error "no comparison to judge"
    }
    set worst {}
    dict for {pair error} $errors {
        if {$worst eq "" || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

proc model::ngspice {name text} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    # ngspice's notes go to stderr unbuffered and would split the printed values
    set notes [file join $::env(SIGNOFF_DIR) $name.notes]
    set failed [catch {exec ngspice -b $deck 2> $notes} log]
    set channel [open [file join $::env(SIGNOFF_DIR) $name.log] w]
    puts $channel $log
    close $channel
    set channel [open $notes]
    set notes [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $name: [string range $log$notes end-400 end]"
    }
    foreach text [list $log $notes] {
        if {[regexp -line {^.*(?:[Ee]rror|ERROR).*$} $text line]} {
            error "ngspice reported on $name: $line"
        }
    }
    return $log
}

proc model::icarus {root parameters_file pair vin common} {
    variable enable
    variable sample
    lassign $pair gain offset
    set compiled [file join $::env(SIGNOFF_DIR) haucia_run.vvp]
    if {![file exists $compiled]} {
        if {[catch {exec iverilog -g2012 -o $compiled [file join $root model haucia.sv] \
                [file join $root model haucia_run.sv] 2>@1} log]} {
            error "iverilog failed: $log"
        }
    }
    # EN crosses half the supply halfway along its 10 ns edge
    set arguments [list +params=$parameters_file +gain=$gain +offset=$offset \
        +vin=$vin +vcm=$common +vref=[setting VREF] +vdd=[setting VDD] \
        +enable=[expr {($enable + 5e-9) * 1e9}] +sample=[expr {$sample * 1e9}]]
    if {[catch {exec vvp -n $compiled {*}$arguments 2>@1} log]} {
        error "the model failed at codes $pair: [string range $log end-400 end]"
    }
    set channel [open [file join $::env(SIGNOFF_DIR) model_${gain}_$offset.log] w]
    puts $channel $log
    close $channel
    model_output $log
}

proc model::main {root} {
    variable pairs
    set corner $::env(SIGNOFF_CORNER)
    set dac_log [ngspice dac [dac_deck $root]]
    set passive_log [ngspice passive [passive_deck $root]]
    set core_log [ngspice core [core_deck $root [dac_results $dac_log]]]
    set parameters [parameters $dac_log $passive_log $core_log [setting VREF]]

    set netlist [expr {[netlist::defines $::env(SIGNOFF_NETLIST) core] ? "the extracted core" : "the core's schematic"}]
    set parameters_file [file join $::env(SIGNOFF_DIR) haucia.params]
    write_parameters $parameters_file $parameters [list \
        "generated by benches/model.tcl from block runs at corner $corner" \
        "($::env(SIGNOFF_PROCESS) process, [setting VDD] V, [setting TEMP] C, $netlist); do not edit" \
        "make model-params copies the tt file to model/haucia_tt.params"]

    set chip [chip_results [ngspice chip [chip_deck $root]]]
    set model [dict create]
    dict for {pair values} $chip {
        dict set model $pair [icarus $root $parameters_file $pair [dict get $values vin] [dict get $values common]]
    }
    set errors [errors $chip $model]

    set channel [open [file join $::env(SIGNOFF_DIR) model_compare.txt] w]
    puts $channel [format "%-6s %-6s %14s %14s %10s" gain offset transistors model err_pct]
    dict for {pair error} $errors {
        puts $channel [format "%-6d %-6d %14.9f %14.9f %10.4f" {*}$pair \
            [dict get $chip $pair out] [dict get $model $pair] $error]
    }
    close $channel
    puts "err_pct = [worst $errors]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $root} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
