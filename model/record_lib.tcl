# Runs of signoff sim for the model records, and the text of a record

namespace eval record {}

# The configuration named by --config, signoff/nantrode.toml by default
proc record::config {arguments} {
    if {[llength $arguments] == 0} {return signoff/nantrode.toml}
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--config"} {
        return [lindex $arguments 1]
    }
    error "usage: [file tail $::argv0] ?--config FILE?"
}

# One bench at one corner. Returns the run's printed lines in full precision
# (from its log in the run folder) and signoff's line on what was simulated.
proc record::sim {config bench corner} {
    if {![file readable $config]} {error "no configuration $config"}
    if {[catch {exec signoff sim $config $bench --corner $corner 2>@1} output]} {
        error "signoff sim $config $bench --corner $corner failed:\n$output"
    }
    set name [file rootname [file tail $config]]
    set folder [file join build signoff $name.sim.$bench spec $bench $corner]
    set logs [glob -nocomplain -directory $folder command.log run.log]
    if {[llength $logs] != 1} {error "no log of $bench at $corner in $folder"}
    set channel [open [lindex $logs 0]]
    set text [read $channel]
    close $channel
    return [dict create text $text netlists [netlists $output]]
}

# Which blocks were schematic and which extracted, from signoff's closing note
proc record::netlists {output} {
    set blocks {sense_mirror control_amp tia_amp bias}
    if {[regexp -line {^Not a sign-off\. Schematic of ([a-z_, ]+);} $output -> listed]} {
        set schematic [lmap block [split $listed ,] {string trim $block}]
        set extracted {}
        foreach block $blocks {
            if {$block ni $schematic} {lappend extracted $block}
        }
        if {[llength $extracted] == 0} {return "every block from its schematic"}
        return "[join $extracted { and }] from their extracted layouts, [join $schematic { and }] from their schematics"
    }
    return "the netlists that the configuration names, which signoff did not list"
}

# The one value printed under name
proc record::figure {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "$name printed [expr {[llength $values] / 2}] times"
    }
    return [fit::number [lindex $values 1] $name]
}

# reStructuredText list table of rows, the first being the header
proc record::table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc record::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}
