#!/usr/bin/env tclsh
# Headroom checks for driving the gate of M1 directly or through a follower

source [file join [file dirname [info script]] lut_lib.tcl]

set vdd 1.08
# M1 is three 8.66 um segments, looked up as that stack
set m1 {segments 3 length 8.66 width 48 vds 0.12}
set direct_current 60.6e-9
set direct_headroom 0.030
set follower_current 4.895e-6
set follower_headroom 0.050

# Amplifier output devices and the follower share one length and gm/ID.
set stage_length 0.5
set stage_gmid 20
set stage_current 0.5e-6
set stage_vds 0.2
set follower_vds 0.6

proc line {label value} {
    puts [format "  %-32s %7.1f mV" $label [expr {$value * 1e3}]]
}

proc result {margin} {
    puts [format "  %-32s %7.1f mV  %s" margin [expr {$margin * 1e3}] [expr {$margin >= 0 ? "pass" : "fail"}]]
}

proc main {argv} {
    global vdd m1 direct_current direct_headroom follower_current follower_headroom
    global stage_length stage_gmid stage_current stage_vds follower_vds

    set kit ihp-sg13g2
    set lut_dir build/lut
    foreach {option value} $argv {
        switch -- $option {
            --kit   {set kit $value}
            --lut   {set lut_dir $value}
            default {error "unknown option '$option' (use --kit NAME --lut DIR)"}
        }
    }
    if {[llength $argv] % 2} {error "option [lindex $argv end] needs a value"}
    set nmos [lut::device $kit nmos]
    set pmos [lut::device $kit pmos]
    foreach corner {fast_hot slow_cold} {
        foreach device [list $nmos $pmos] {
            set table($corner,$device) [lut::load [lut::table_path $lut_dir $corner $device]]
        }
    }
    dict with m1 {}

    puts "M1: $segments x $length um, W $width um, VDS $vds V"
    puts "output stage: L $stage_length um, gm/ID $stage_gmid, [expr {$stage_current * 1e6}] uA"
    puts ""

    set leakage [lut::at_vgs $table(fast_hot,$nmos) $length $vds 0 $segments]
    puts [format "leakage floor, fast_hot, VGS 0: ID %.4g nA" [expr {[dict get $leakage ID/W] * $width * 1e9}]]
    puts ""

    # Direct drive
    set gate [lut::at_jd $table(fast_hot,$nmos) $length $vds [expr {$direct_current / $width}] $segments]
    set sink [lut::at_gmid $table(fast_hot,$nmos) $stage_length $stage_vds $stage_gmid]
    set floor [expr {2 * [dict get $sink Vdsat]}]
    set margin [expr {[dict get $gate VGS] - $floor - $direct_headroom}]
    puts "direct drive, fast_hot"
    line "M1 gate at [expr {$direct_current * 1e9}] nA" [dict get $gate VGS]
    line "nMOS Vdsat" [dict get $sink Vdsat]
    line "output floor, 2 Vdsat" $floor
    line "required headroom" $direct_headroom
    result $margin
    puts ""

    # Source follower
    set gate [lut::at_jd $table(slow_cold,$nmos) $length $vds [expr {$follower_current / $width}] $segments]
    set follower [lut::at_gmid $table(slow_cold,$nmos) $stage_length $follower_vds $stage_gmid]
    set source [lut::at_gmid $table(slow_cold,$pmos) $stage_length $stage_vds $stage_gmid]
    set top [expr {[dict get $gate VGS] + [dict get $follower VGS]}]
    set ceiling [expr {$vdd - 2 * [dict get $source Vdsat]}]
    set margin [expr {$ceiling - $top - $follower_headroom}]
    puts "source follower, slow_cold"
    line "M1 gate at [expr {$follower_current * 1e6}] uA" [dict get $gate VGS]
    line "follower VGS, VDS $follower_vds V" [dict get $follower VGS]
    line "amplifier output needed" $top
    line "pMOS Vdsat" [dict get $source Vdsat]
    line "output ceiling, vdd - 2 Vdsat" $ceiling
    line "required headroom" $follower_headroom
    result $margin
}

if {[catch {main $argv} message]} {
    puts stderr "drive_check.tcl: $message"
    exit 1
}
