namespace eval netlist {}

# whether a netlist file defines a subcircuit
proc netlist::defines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text
}

# the include lines that bring the signed-off cells into a deck
# The stimulus defaults come first, so that signoff's header overrides them.
proc netlist::includes {root} {
    if {![defines $::env(SIGNOFF_NETLIST) core]} {
        error "the signed-off netlist [file tail $::env(SIGNOFF_NETLIST)] defines no core"
    }
    list ".include [file join $root benches defaults.spice]" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
}

# one ngspice run in the run folder; returns its standard output
# ngspice's notes go to stderr unbuffered and would split printed values, so they are
# kept in a file of their own.
proc netlist::ngspice {name text} {
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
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
