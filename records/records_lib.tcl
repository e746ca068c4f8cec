# Running one bench at one corner through signoff sim, and reading its figures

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
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
