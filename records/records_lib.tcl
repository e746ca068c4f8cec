# Runs of signoff sim for the records, and the text of a record

namespace eval records {}

# Returns a dict with the exit status, the figures as name -> list of values,
# the judged rows as lines, and the whole output.
proc records::sim {config bench corner args} {
    set status 0
    if {[catch {exec signoff sim $config $bench --corner $corner {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} {set status 1}
    }
    set figures {}
    set rows {}
    foreach line [split $output \n] {
        if {[regexp "^$bench $corner: (.*)\$" $line -> list]} {
            foreach item [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                    dict set figures $name $value
                }
            }
        } elseif {[string match "row *" $line]} {
            lappend rows $line
        }
    }
    return [dict create status $status figures $figures rows $rows output $output]
}

proc records::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [string trimright $text \n]
    close $channel
}

# The configuration named by --config, signoff/nantrode.toml by default
proc records::config {arguments} {
    if {[llength $arguments] == 0} {return signoff/nantrode.toml}
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--config"} {
        return [lindex $arguments 1]
    }
    error "usage: [file tail $::argv0] ?--config FILE?"
}

# One bench at one corner, failing with the run. Returns its printed lines in full precision
# (from its log in the run folder) and signoff's line on what was simulated.
proc records::sim_log {config bench corner} {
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
    return [dict create text $text netlists [records::netlists $output]]
}

# Which blocks were schematic and which extracted, from signoff's closing note
proc records::netlists {output} {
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
    # signoff names no schematic once every listed cell has its layout key
    if {[regexp -line {^Not a sign-off\. Configured netlists;} $output]} {
        return "every block from its extracted layout"
    }
    return "the netlists that the configuration names, which signoff did not list"
}

# The one value printed under name
proc records::figure {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "$name printed [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {error "$name is not a number: '$value'"}
    return [expr {double($value)}]
}

# reStructuredText list table of rows, the first being the header
proc records::table {rows} {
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

# One table row for each way of a run's figures, named NAME_WAY, as
# {corner label value...}. A missing figure reads "missing" and is reported.
# Returns the rows and the count of missing figures.
proc records::way_rows {record corner figures ways columns} {
    set rows {}
    set missing 0
    foreach {way label} $ways {
        set row [list $corner $label]
        foreach {name heading format} $columns {
            if {[dict exists $figures ${name}_$way]} {
                set text [format $format [dict get $figures ${name}_$way]]
                # a figure that rounds to zero reads without its sign
                if {[regexp {^[-+]0\.0+$} $text]} {set text [string range $text 1 end]}
                lappend row $text
            } else {
                puts stderr "$record: ${name}_$way missing at $corner"
                incr missing
                lappend row "missing"
            }
        }
        lappend rows $row
    }
    return [list $rows $missing]
}

# gnuplot on doc/plots/NAME.gp with the data folder and the netlists' words,
# into doc/plots/NAME.png. Returns 1 when the plot failed or came out too large.
proc records::plot {name work netlists} {
    set blocks [string map [list _ {\_}] $netlists]
    set settings [join [list "data = '$work'" "out = 'doc/plots'" "blocks = '$blocks'"] "; "]
    set png doc/plots/$name.png
    if {[catch {exec gnuplot -e $settings doc/plots/$name.gp 2>@1} message]} {
        puts stderr $message
        return 1
    }
    if {[file size $png] > 200000} {
        puts stderr "$name: $png is over 200 kB"
        return 1
    }
    puts "wrote $png"
    return 0
}
