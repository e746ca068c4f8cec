# MOS devices of a hand-written SPICE netlist, with series stacks merged

namespace eval netlist {
    variable passives {rppd rhigh rsil cap_cmim cparasitic}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number in um, such as 8.66u or 1e-6
proc netlist::microns {text} {
    variable suffixes
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1
    if {$suffix ne ""} {
        set found 0
        foreach {name factor} $suffixes {
            if {[string match $name* $suffix]} {
                set scale $factor
                set found 1
                break
            }
        }
        if {!$found} {error "'$text' has an unknown scale suffix"}
    }
    return [expr {round($value * $scale * 1e12) / 1e6}]
}

# Logical lines with continuations joined and comments removed
proc netlist::lines {path} {
    if {![file isfile $path]} {error "netlist $path not found"}
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach raw [split $text \n] {
        incr line_number
        set raw [string trim [lindex [split $raw \$] 0]]
        if {$raw eq "" || [string index $raw 0] eq "*"} continue
        if {[string index $raw 0] eq "+"} {
            if {![llength $lines]} {error "$path line $line_number: continuation without a line"}
            lset lines end 1 "[lindex $lines end 1] [string range $raw 1 end]"
            continue
        }
        lappend lines [list $line_number $raw]
    }
    return $lines
}

# Every MOS device of every subcircuit in path, as a list of dicts with block,
# name, model, segments, w and l (um, per segment as written), ng and line.
# models maps the kit's MOS model names to nmos or pmos.
proc netlist::devices {path models} {
    variable passives
    set devices {}
    set block {}
    foreach entry [lines $path] {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]

        if {$keyword eq ".subckt"} {
            if {$block ne ""} {error "$path line $line_number: .subckt inside $block"}
            set block [lindex $fields 1]
            set ports [lrange $fields 2 end]
            set instances {}
            continue
        }
        if {$keyword eq ".ends"} {
            if {$block eq ""} {error "$path line $line_number: .ends without .subckt"}
            lappend devices {*}[merge_stacks $path $block $ports $instances]
            set block {}
            continue
        }
        if {[string index $keyword 0] eq "."} continue
        if {$block eq ""} {error "$path line $line_number: '$line' outside a subcircuit"}
        if {[string index $keyword 0] ne "x"} {
            error "$path line $line_number: element '[lindex $fields 0]' is not a kit device"
        }

        set nodes {}
        set params [dict create]
        set model {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[dict size $params]} {
                error "$path line $line_number: '$field' after the parameters"
            } else {
                lappend nodes $field
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set instance [dict create name [lindex $fields 0] model $model nodes $nodes line $line_number]

        if {[dict exists $models $model]} {
            if {[llength $nodes] != 4} {
                error "$path line $line_number: $model needs 4 nodes, [lindex $fields 0] has [llength $nodes]"
            }
            foreach key {w l} {
                if {![dict exists $params $key]} {error "$path line $line_number: [lindex $fields 0] without $key"}
                if {[catch {microns [dict get $params $key]} value]} {
                    error "$path line $line_number: $key of [lindex $fields 0]: $value"
                }
                dict set instance $key $value
            }
            set ng 1
            if {[dict exists $params ng]} {set ng [dict get $params ng]}
            if {![string is integer -strict $ng] || $ng < 1} {
                error "$path line $line_number: ng '$ng' of [lindex $fields 0] is not a finger count"
            }
            dict set instance ng $ng
            dict set instance type [dict get $models $model]
        } elseif {$model ni $passives} {
            error "$path line $line_number: [lindex $fields 0] is an instance of $model, which is neither\
                a kit MOS device nor a known passive"
        }
        lappend instances $instance
    }
    if {$block ne ""} {error "$path: $block has no .ends"}
    if {![llength $devices]} {error "$path holds no MOS device"}
    return $devices
}

# Series segments share gate and bulk, and meet at an inner node that no
# other terminal touches. Segments are named as the stack plus one letter.
proc netlist::merge_stacks {path block ports instances} {
    set uses [dict create]
    foreach instance $instances {
        foreach node [dict get $instance nodes] {dict incr uses $node}
    }

    set mos {}
    foreach instance $instances {
        if {[dict exists $instance type]} {lappend mos $instance}
    }

    # below(name): the segment whose drain is this one's source
    array set below {}
    array set above {}
    foreach upper $mos {
        lassign [dict get $upper nodes] - gate source bulk
        if {$source in $ports || [dict get $uses $source] != 2} continue
        foreach lower $mos {
            lassign [dict get $lower nodes] drain lower_gate - lower_bulk
            if {$drain eq $source && $lower_gate eq $gate && $lower_bulk eq $bulk
                    && [dict get $lower model] eq [dict get $upper model]} {
                set below([dict get $upper name]) $lower
                set above([dict get $lower name]) $upper
            }
        }
    }

    set devices {}
    foreach instance $mos {
        set name [dict get $instance name]
        if {[info exists above($name)]} continue
        set chain [list $instance]
        while {[info exists below([dict get [lindex $chain end] name])]} {
            lappend chain $below([dict get [lindex $chain end] name])
        }

        set device [dict create block $block name $name model [dict get $instance model] \
            type [dict get $instance type] segments [llength $chain] line [dict get $instance line]]
        foreach key {w l ng} {dict set device $key [dict get $instance $key]}
        if {[llength $chain] > 1} {
            set stem [string range $name 0 end-1]
            foreach segment $chain {
                set segment_name [dict get $segment name]
                if {[string range $segment_name 0 end-1] ne $stem || [string length $segment_name] < 2} {
                    error "$path: $block stack [join [lmap s $chain {dict get $s name}] {, }]\
                        is not named as one stem and a letter per segment"
                }
                foreach key {w l ng} {
                    if {[dict get $segment $key] != [dict get $instance $key]} {
                        error "$path: $block stack $stem: $segment_name has $key\
                            [dict get $segment $key], $name has $key [dict get $instance $key]"
                    }
                }
            }
            dict set device name $stem
        }
        lappend devices $device
    }
    return $devices
}
