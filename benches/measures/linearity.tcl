#!/usr/bin/env tclsh
# DNL and INL of the converter from its group weights
# Usage: linearity.tcl [RUN_LOG]   (default $SIGNOFF_DIR/run.log)
#
# A code c puts its first c >> 9 segments and its binary bits c & 511 on
# vrefh. Its DAC level is the sum of those weights, and the levels of codes
# 0 and 4095 set the endpoint line.

set groups {seg0 seg1 seg2 seg3 seg4 seg5 seg6 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 term}

proc fail {message} {
    puts stderr "linearity: $message"
    exit 1
}

proc read_weights {path} {
    global groups
    if {![file isfile $path]} {fail "no run log $path"}
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set weights {}
    foreach line $lines {
        if {![regexp {^\s*weight_(\w+)\s*=\s*(.*?)\s*$} $line -> group value]} continue
        if {$group ni $groups} {fail "unknown group weight_$group"}
        if {[dict exists $weights $group]} {fail "weight_$group printed twice"}
        if {![string is double -strict $value] || $value <= 0} {fail "weight_$group = '$value' is not a positive number"}
        dict set weights $group $value
    }
    foreach group $groups {
        if {![dict exists $weights $group]} {fail "weight_$group is missing"}
    }
    return $weights
}

proc level {weights code} {
    set total 0.0
    for {set k 0} {$k < ($code >> 9)} {incr k} {set total [expr {$total + [dict get $weights seg$k]}]}
    for {set bit 0} {$bit < 9} {incr bit} {
        if {$code >> $bit & 1} {set total [expr {$total + [dict get $weights bit$bit]}]}
    }
    return $total
}

set path [expr {[llength $argv] ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? "$env(SIGNOFF_DIR)/run.log" : "")}]
if {$path eq ""} {fail "no run log: give its path or run under signoff"}
set weights [read_weights $path]

set levels {}
for {set code 0} {$code < 4096} {incr code} {lappend levels [level $weights $code]}
set lsb [expr {([lindex $levels 4095] - [lindex $levels 0]) / 4095.0}]
if {$lsb <= 0} {fail "the levels do not rise from code 0 to code 4095"}

# worst of each sign, at the first code where it falls; a later code must
# beat it by more than rounding to take its place
set dnl_high {-1e9 0}
set dnl_low {1e9 0}
set inl_high {-1e9 0}
set inl_low {1e9 0}
for {set code 1} {$code < 4096} {incr code} {
    set dnl [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $lsb - 1}]
    set inl [expr {([lindex $levels $code] - [lindex $levels 0]) / $lsb - $code}]
    if {$dnl > [lindex $dnl_high 0] + 1e-9} {set dnl_high [list $dnl $code]}
    if {$dnl < [lindex $dnl_low 0] - 1e-9} {set dnl_low [list $dnl $code]}
    if {$inl > [lindex $inl_high 0] + 1e-9} {set inl_high [list $inl $code]}
    if {$inl < [lindex $inl_low 0] - 1e-9} {set inl_low [list $inl $code]}
}

foreach {name worst} [list dnl_high $dnl_high dnl_low $dnl_low inl_high $inl_high inl_low $inl_low] {
    puts [format "%s_lsb = %.5f" $name [lindex $worst 0]]
    puts [format "%s_code = %d" $name [lindex $worst 1]]
}
puts [format "dnl_abs_lsb = %.5f" [expr {max([lindex $dnl_high 0], -[lindex $dnl_low 0])}]]
puts [format "inl_abs_lsb = %.5f" [expr {max([lindex $inl_high 0], -[lindex $inl_low 0])}]]
