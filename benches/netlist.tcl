namespace eval netlist {}

# whether a netlist file defines a subcircuit
proc netlist::defines {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text
}

# the include lines that bring the signed-off cells into a deck, with the core's
# schematic where the core is not drawn in this run
proc netlist::includes {root} {
    set lines [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    if {![defines $::env(SIGNOFF_NETLIST) core]} {
        lappend lines ".include [file join $root spice core.spice]"
    }
    return $lines
}
