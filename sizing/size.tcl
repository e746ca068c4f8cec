#!/usr/bin/env tclsh
# Device widths from the gm/ID tables and sizing/choices.tcl, checked against the netlists

set sizing_dir [file dirname [info script]]
source [file join $sizing_dir lut_lib.tcl]
source [file join $sizing_dir netlist_lib.tcl]

# The kit's manufacturing grid, in um. A written width may differ from the
# derived one by this much at most.
set grid 0.005

set bases {-gmid -jd -vgs -vdsat -area -w -of}

proc read_choices {path} {
    if {![file isfile $path]} {error "choices file $path not found"}
    set channel [open $path]
    set script [read $channel]
    close $channel

    set child [interp create -safe]
    set ::choices {}
    interp alias $child device {} add_choice device
    interp alias $child dummy {} add_choice dummy
    try {
        $child eval $script
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $child
    }
    if {![llength $::choices]} {error "$path: no device choices"}
    return $::choices
}

proc add_choice {kind name type args} {
    global bases
    if {[llength $args] % 2} {error "$kind $name: option [lindex $args end] needs a value"}
    if {$type ni {nmos pmos}} {error "$kind $name: type '$type' is neither nmos nor pmos"}
    set choice [dict create kind $kind name $name type $type -corner typical -stack 1]
    set allowed {-l -stack -w -block}
    if {$kind eq "device"} {set allowed [list -l -stack -i -vds -corner -block -ratio {*}$bases]}
    foreach {option value} $args {
        if {$option ni $allowed} {error "$kind $name: unknown option $option"}
        if {$option eq "-stack"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "$kind $name: -stack '$value' is not a segment count"
            }
        } elseif {$option ni {-corner -block -of} && (![string is double -strict $value] || $value <= 0)} {
            error "$kind $name: $option '$value' is not a positive number"
        }
        dict set choice $option $value
    }

    set needed {-l -w -block}
    if {$kind eq "device"} {set needed {-l -i -vds -block}}
    foreach option $needed {
        if {![dict exists $choice $option]} {error "$kind $name: $option missing"}
    }
    if {$kind eq "device"} {
        set given {}
        foreach option $bases {
            if {[dict exists $choice $option]} {lappend given $option}
        }
        if {[llength $given] != 1} {
            error "device $name: give exactly one of [join $bases {, }]"
        }
        if {[dict exists $choice -of] != [dict exists $choice -ratio]} {
            error "device $name: -of and -ratio go together"
        }
        dict set choice basis [lindex $given 0]
    }

    set key [dict get $choice -block]/$name
    foreach earlier $::choices {
        if {"[dict get $earlier -block]/[dict get $earlier name]" eq $key} {
            error "$kind $name: $key is chosen twice"
        }
    }
    lappend ::choices $choice
}

# Sizing

proc table {kit lut_dir corner type} {
    global tables
    set path [lut::table_path $lut_dir $corner [lut::device $kit $type]]
    if {![info exists tables($path)]} {set tables($path) [lut::load $path]}
    return $tables($path)
}

proc total_length {choice} {
    return [expr {double([dict get $choice -stack]) * [dict get $choice -l]}]
}

# W for the choice, and the operating point at its current. sized holds the
# results so far, keyed by block/name, for -of.
proc size_device {choice kit lut_dir sized} {
    set name [dict get $choice name]
    set block [dict get $choice -block]
    if {[dict get $choice kind] eq "dummy"} {
        return [dict create W [dict get $choice -w] label "dummy, W [dict get $choice -w]"]
    }

    set table [table $kit $lut_dir [dict get $choice -corner] [dict get $choice type]]
    set shape [list [dict get $choice -l] [dict get $choice -vds]]
    set segments [dict get $choice -stack]
    set current [dict get $choice -i]
    set basis [dict get $choice basis]
    set value [dict get $choice $basis]

    switch -- $basis {
        -gmid {
            set point [lut::at_gmid $table {*}$shape $value $segments]
            set width [expr {$current / [dict get $point ID/W]}]
            set label "gm/ID $value"
        }
        -vgs {
            set point [lut::at_vgs $table {*}$shape $value $segments]
            set width [expr {$current / [dict get $point ID/W]}]
            set label "VGS $value"
        }
        -vdsat {
            set point [lut::at_vdsat $table {*}$shape $value $segments]
            set width [expr {$current / [dict get $point ID/W]}]
            set label "Vdsat $value"
        }
        -jd {
            set width [expr {double($current) / $value}]
            set label "JD $value"
        }
        -area {
            set width [expr {$value / [total_length $choice]}]
            set label "area $value"
        }
        -w {
            set width [expr {double($value)}]
            set label "W $value"
        }
        -of {
            set reference $value
            if {![string match */* $reference]} {set reference $block/$reference}
            if {![dict exists $sized $reference]} {
                error "device $name: -of $value is not a device chosen above it"
            }
            lassign [dict get $sized $reference] other other_result
            if {[dict get $other type] ne [dict get $choice type]} {
                error "device $name: -of $value is [dict get $other type], $name is [dict get $choice type]"
            }
            set ratio [dict get $choice -ratio]
            set width [expr {$ratio * [dict get $other_result W] / [total_length $other] \
                * [total_length $choice]}]
            set label "[format %.6g $ratio] x W/L of $value"
        }
    }
    if {$basis ni {-gmid -vgs -vdsat}} {
        set point [lut::at_jd $table {*}$shape [expr {$current / $width}] $segments]
    }
    return [dict merge $point [dict create W $width label $label \
        Cgg [expr {[dict get $point Cgg/W] * $width}]]]
}

# Netlist comparison

proc compare {choices results netlists kit} {
    global grid
    set models {}
    dict for {type device} [dict get [lut::kit $kit] devices] {dict set models $device $type}
    set written [dict create]
    foreach path $netlists {
        foreach device [netlist::devices $path $models] {
            set key [dict get $device block]/[dict get $device name]
            if {[dict exists $written $key]} {error "$key is in the netlists twice"}
            dict set written $key $device
        }
    }

    set problems {}
    set widths {}
    foreach choice $choices result $results {
        set key [dict get $choice -block]/[dict get $choice name]
        if {![dict exists $written $key]} {
            lappend problems "$key is chosen but in no netlist"
            lappend widths {}
            continue
        }
        set device [dict get $written $key]
        dict unset written $key
        lappend widths [dict get $device w]
        foreach {option field label} {-stack segments segments -l l L} {
            if {abs([dict get $choice $option] - [dict get $device $field]) > 1e-9} {
                lappend problems "$key: $label [dict get $device $field] in the netlist,\
                    [dict get $choice $option] in the choices"
            }
        }
        if {[dict get $choice type] ne [dict get $device type]} {
            lappend problems "$key: [dict get $device type] in the netlist, [dict get $choice type] in the choices"
        }
        set difference [expr {[dict get $device w] - [dict get $result W]}]
        if {abs($difference) > $grid + 1e-9} {
            lappend problems [format "%s: W %.3f um in the netlist, %.4f um derived (%+.4f, grid %g)" \
                $key [dict get $device w] [dict get $result W] $difference $grid]
        }
    }
    dict for {key device} $written {
        lappend problems "$key ([dict get $device segments] x [dict get $device l] um, line\
            [dict get $device line]) has no choice"
    }
    return [list $widths $problems]
}

proc main {argv} {
    global grid
    set kit ihp-sg13g2
    set lut_dir build/lut
    set choices_file sizing/choices.tcl
    set netlists {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -glob -- $option {
            --kit     {set argv [lassign $argv kit]}
            --lut     {set argv [lassign $argv lut_dir]}
            --netlist {set argv [lassign $argv path]; lappend netlists $path}
            -*        {error "unknown option '$option' (use --kit NAME --lut DIR --netlist FILE ... CHOICES)"}
            default   {set choices_file $option}
        }
    }
    lut::kit $kit

    set choices [read_choices $choices_file]
    set sized [dict create]
    set results {}
    foreach choice $choices {
        if {[catch {size_device $choice $kit $lut_dir $sized} result]} {
            error "[dict get $choice -block] [dict get $choice name]: $result"
        }
        dict set sized [dict get $choice -block]/[dict get $choice name] [list $choice $result]
        lappend results $result
    }
    set widths [lrepeat [llength $choices] {}]
    set problems {}
    if {[llength $netlists]} {
        lassign [compare $choices $results $netlists $kit] widths problems
    }

    set format "%-16s %-15s %-4s %-9s %-9s %4s %6s  %-33s %8s %8s %9s %5s %5s %4s %5s %7s"
    puts "W = I / (ID/W) at the table point, per segment of a stack (N x L).\
        Written W from the netlists, grid $grid um."
    puts [format $format block device type corner "N x L um" VDS "I uA" "sized for" "W um" written \
        "ID/W A/um" gm/ID "VGS" VT Vdsat "Cgg fF"]
    foreach choice $choices result $results written $widths {
        set shape [format "%d x %g" [dict get $choice -stack] [dict get $choice -l]]
        set written_text -
        if {$written ne ""} {set written_text [format %.3f $written]}
        if {[dict get $choice kind] eq "dummy"} {
            puts [format $format [dict get $choice -block] [dict get $choice name] [dict get $choice type] \
                - $shape - - [dict get $result label] [format %.3f [dict get $result W]] $written_text \
                - - - - - -]
            continue
        }
        puts [format $format [dict get $choice -block] [dict get $choice name] [dict get $choice type] \
            [dict get $choice -corner] $shape [dict get $choice -vds] \
            [format %.3f [expr {[dict get $choice -i] * 1e6}]] [dict get $result label] \
            [format %.3f [dict get $result W]] $written_text \
            [format %.3e [dict get $result ID/W]] [format %.1f [dict get $result gm/ID]] \
            [format %.0f [expr {[dict get $result VGS] * 1e3}]] \
            [format %.0f [expr {[dict get $result VT] * 1e3}]] \
            [format %.0f [expr {[dict get $result Vdsat] * 1e3}]] \
            [format %.1f [expr {[dict get $result Cgg] * 1e15}]]]
    }
    puts "VGS, VT and Vdsat in mV."

    if {[llength $problems]} {
        error "the netlists and the choices disagree:\n  [join $problems "\n  "]"
    }
    if {[llength $netlists]} {
        puts "every MOS device of [join [lmap path $netlists {file tail $path}] {, }] has a choice,\
            and every width is within $grid um of the derived one"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "size.tcl: $message"
    exit 1
}
