#!/usr/bin/env tclsh
# Device widths from the gm/ID tables and sizing/choices.tcl

source [file join [file dirname [info script]] lut_lib.tcl]

proc read_choices {path} {
    if {![file isfile $path]} {error "choices file $path not found"}
    set channel [open $path]
    set script [read $channel]
    close $channel

    set child [interp create -safe]
    set ::choices {}
    interp alias $child device {} add_choice
    try {
        $child eval $script
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $child
    }
    return $::choices
}

proc add_choice {name type args} {
    if {[llength $args] % 2} {error "device $name: option [lindex $args end] needs a value"}
    set choice [dict create name $name type $type -corner typical -block -]
    foreach {option value} $args {
        if {$option ni {-l -i -jd -gmid -vds -corner -block}} {
            error "device $name: unknown option $option"
        }
        if {$option ni {-corner -block} && ![string is double -strict $value]} {
            error "device $name: $option '$value' is not a number"
        }
        dict set choice $option $value
    }
    foreach option {-l -i -vds} {
        if {![dict exists $choice $option]} {error "device $name: $option missing"}
    }
    if {[dict exists $choice -jd] == [dict exists $choice -gmid]} {
        error "device $name: give exactly one of -jd and -gmid"
    }
    lappend ::choices $choice
}

proc size_device {choice kit lut_dir} {
    global tables
    set device [lut::device $kit [dict get $choice type]]
    set path [lut::table_path $lut_dir [dict get $choice -corner] $device]
    if {![info exists tables($path)]} {set tables($path) [lut::load $path]}

    set length [dict get $choice -l]
    set vds [dict get $choice -vds]
    if {[dict exists $choice -jd]} {
        set point [lut::at_jd $tables($path) $length $vds [dict get $choice -jd]]
        set basis JD
    } else {
        set point [lut::at_gmid $tables($path) $length $vds [dict get $choice -gmid]]
        set basis gm/ID
    }
    set width [expr {[dict get $choice -i] / [dict get $point ID/W]}]
    return [dict merge $point [dict create basis $basis W $width Cgg [expr {[dict get $point Cgg/W] * $width}]]]
}

proc main {argv} {
    set kit ihp-sg13g2
    set lut_dir build/lut
    set choices_file sizing/choices.tcl
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            --kit   {set argv [lassign $argv kit]}
            --lut   {set argv [lassign $argv lut_dir]}
            default {set choices_file $option}
        }
    }
    lut::kit $kit

    set format "%-13s %-6s %-5s %-10s %5s %5s %6s %10s %6s %6s %7s %7s %6s %8s %7s"
    set choices [read_choices $choices_file]
    set results [lmap choice $choices {size_device $choice $kit $lut_dir}]

    puts "Device sizes at W = I / (ID/W). L and VDS must be stored table values, no interpolation between curves."
    puts [format $format block device type corner "L um" "VDS" "I uA" "ID/W A/um" gm/ID "set by" \
        "W um" "VGS mV" "VT mV" "Vdsat mV" "Cgg fF"]
    foreach choice $choices result $results {
        puts [format $format [dict get $choice -block] [dict get $choice name] [dict get $choice type] \
            [dict get $choice -corner] [dict get $choice -l] [dict get $choice -vds] \
            [format %.3f [expr {[dict get $choice -i] * 1e6}]] \
            [format %.3e [dict get $result ID/W]] [format %.1f [dict get $result gm/ID]] \
            [dict get $result basis] [format %.2f [dict get $result W]] \
            [format %.0f [expr {[dict get $result VGS] * 1e3}]] \
            [format %.0f [expr {[dict get $result VT] * 1e3}]] \
            [format %.0f [expr {[dict get $result Vdsat] * 1e3}]] \
            [format %.1f [expr {[dict get $result Cgg] * 1e15}]]]
    }
}

if {[catch {main $argv} message]} {
    puts stderr "size.tcl: $message"
    exit 1
}
