#!/usr/bin/env tclsh
# Wire capacitance between the blocks of the extracted macro, against nantrode_core's estimates
#
# Usage: wire_loads.tcl [--netlist CELLS.spice] [--schematic nantrode.spice]
#
# A net's wire load is its capacitance in the extracted macro less the
# capacitance of its pieces in the blocks' own extractions, so what is left
# is what the assembly added: the wires between the blocks, their coupling
# to each other and to whatever they cross. Capacitors between two pieces
# that become one net in the macro (fb and out) are dropped on both sides.

proc fail {message} {
    puts stderr "wire_loads: $message"
    exit 1
}

proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {[string is double -strict $text]} {return [expr {double($text)}]}
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

proc add {name key value} {
    upvar 1 $name sums
    if {![dict exists $sums $key]} {dict set sums $key 0.0}
    dict set sums $key [expr {[dict get $sums $key] + $value}]
}

# Subcircuits of a SPICE file: name -> {ports {..} lines {..}}, continuation lines joined
proc read_subckts {path} {
    if {![file isfile $path]} {fail "no netlist $path"}
    set channel [open $path]
    set raw [split [read $channel] \n]
    close $channel

    set lines {}
    foreach line $raw {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {fail "$path: a continuation line opens the file"}
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set subckts {}
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {fail "$path: .subckt [lindex $words 1] inside $current"}
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} continue; set word}]
                dict set subckts $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} {fail "$path: .ends outside a subcircuit"}
                set current ""
            }
            default {
                if {$current ne ""} {dict with subckts $current {lappend lines $words}}
            }
        }
    }
    if {$current ne ""} {fail "$path: subcircuit $current has no .ends"}
    return $subckts
}

# Capacitance on each node of an extracted subcircuit, with its nodes renamed
# through map (others get prefix), dropping capacitors within one node
proc node_capacitance {subckts name map prefix} {
    if {![dict exists $subckts $name]} {fail "the extracted netlist has no subcircuit $name"}
    set total {}
    foreach words [dict get $subckts $name lines] {
        if {![string match c* [lindex $words 0]]} continue
        if {[llength $words] < 4} {fail "$name: capacitor line '[join $words]' is garbled"}
        lassign $words element a b value
        if {[catch {spice_number $value} farad]} {fail "$name: capacitor $element has value '$value'"}
        set nodes {}
        foreach node [list $a $b] {
            lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {[lindex $nodes 0] eq [lindex $nodes 1]} continue
        foreach node $nodes {add total $node $farad}
    }
    return $total
}

# Blocks of a wiring-only subcircuit: instance -> {cell nodes}
proc instances {subckts name} {
    if {![dict exists $subckts $name]} {fail "the schematic has no subcircuit $name"}
    set result {}
    foreach words [dict get $subckts $name lines] {
        if {![string match x* [lindex $words 0]]} continue
        set nodes [lmap word [lrange $words 1 end] {if {[string match *=* $word]} continue; set word}]
        dict set result [lindex $words 0] [list [lindex $nodes end] [lrange $nodes 0 end-1]]
    }
    return $result
}

set netlist [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
set schematic netlist/nantrode.spice
foreach {option value} $argv {
    switch -- $option {
        --netlist {set netlist $value}
        --schematic {set schematic $value}
        default {fail "unknown option $option"}
    }
}
if {$netlist eq ""} {fail "no extracted netlist: give --netlist or run under signoff"}

set extracted [read_subckts $netlist]
set drawn [read_subckts $schematic]

# estimates: nantrode_core's wire loads, moved onto the macro's nets by
# matching the two subcircuits' block instances pin by pin
set macro_blocks [instances $drawn nantrode]
set core_blocks [instances $drawn nantrode_core]
set core_to_macro {}
foreach port [dict get $drawn nantrode ports] {dict set core_to_macro $port $port}
dict for {instance block} $core_blocks {
    lassign $block cell nodes
    if {$cell eq "cparasitic"} continue
    if {![dict exists $macro_blocks $instance]} {fail "nantrode has no instance $instance of $cell"}
    foreach core_node $nodes macro_node [lindex [dict get $macro_blocks $instance] 1] {
        dict set core_to_macro $core_node $macro_node
    }
}
set estimates {}
foreach words [dict get $drawn nantrode_core lines] {
    if {[lindex $words end-1] ne "cparasitic"} continue
    set value [lindex [lsearch -inline -glob $words c=*] 0]
    if {$value eq ""} {fail "wire load [lindex $words 0] has no c="}
    set node [lindex $words 1]
    if {![dict exists $core_to_macro $node]} {fail "wire load [lindex $words 0] is on $node, which no block reaches"}
    dict set estimates [dict get $core_to_macro $node] [spice_number [string range $value 2 end]]
}
if {![dict size $estimates]} {fail "nantrode_core has no wire loads"}

# the macro less its blocks
set macro [node_capacitance $extracted nantrode {} ""]
set blocks {}
dict for {instance block} $macro_blocks {
    lassign $block cell nodes
    set ports [dict get [dict get $extracted $cell] ports]
    if {[llength $ports] != [llength $nodes]} {fail "$instance has [llength $nodes] nodes, $cell [llength $ports] ports"}
    set map {}
    foreach port $ports node $nodes {dict set map $port $node}
    dict for {node farad} [node_capacitance $extracted $cell $map $instance/] {
        add blocks $node $farad
    }
}

dict for {net estimate} $estimates {
    if {![dict exists $macro $net]} {fail "net $net has no capacitance in the extracted macro"}
    if {![dict exists $blocks $net]} {fail "net $net has no capacitance in any block"}
    set wire [expr {([dict get $macro $net] - [dict get $blocks $net]) * 1e15}]
    set limit [expr {$estimate * 1e15}]
    puts [format "%s_wire_ff = %.3f" $net $wire]
    puts [format "%s_estimate_ff = %.3f" $net $limit]
    puts [format "headroom_ff = %.3f" [expr {$limit - $wire}]]
}
