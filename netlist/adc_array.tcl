#!/usr/bin/env tclsh
# Types out the unit capacitors of adc_dac between its array markers
# Usage: adc_array.tcl netlist/adc_dac.spice

# Every unit is its own instance, because copies made with m share one
# mismatch draw. Top plates (TopMetal1, the first pin) all on top, bottom
# plates on their group's plate node.
set unit {w=1.15u l=1.15u}
set groups {}
for {set segment 0} {$segment < 7} {incr segment} {lappend groups seg$segment 512}
for {set bit 8} {$bit >= 0} {incr bit -1} {lappend groups bit$bit [expr {1 << $bit}]}
lappend groups term 1

if {[llength $argv] != 1} {
    puts stderr "usage: adc_array.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
set channel [open $path]
set text [read $channel]
close $channel

set begin "* array begin: typed out by netlist/adc_array.tcl, do not edit"
set end "* array end"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "adc_array.tcl: $path has no array markers"
    exit 1
}

set lines [list $begin]
set total 0
foreach {group count} $groups {
    lappend lines "* $group, $count units"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "xcu_${group}_$k top plate_$group cap_cmim $unit"
    }
    incr total $count
}
if {$total != 4096} {
    puts stderr "adc_array.tcl: the groups hold $total units, not 4096"
    exit 1
}

set channel [open $path w]
puts -nonewline $channel "[string range $text 0 $first-1][join $lines \n]\n[string range $text $last end]"
close $channel
puts "$path: $total units in [expr {[llength $groups] / 2}] groups"
