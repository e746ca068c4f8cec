#!/usr/bin/env tclsh
# Datasheet plots: runs the plot decks, then gnuplot on doc/plots/plots.gp

source [file join [file dirname [info script]] records_lib.tcl]

set config records/records.toml
set work build/plots_work
set out doc/plots
set corners {typical slow_cold fast_hot}
set netlists ""

file mkdir $work $out
set failed 0

# Runs one bench, copies files of its run folder into the work folder
# (pairs of the name there and the name here), and returns the run log.
proc run_plot_deck {bench corner files} {
    global config work failed netlists
    set run [records::sim $config $bench $corner]
    set netlists [records::netlists [dict get $run output]]
    if {[dict get $run status] != 0 || ![regexp {runs in (\S+)} [dict get $run output] -> folder]} {
        puts stderr [dict get $run output]
        set failed 1
        return ""
    }
    set folder [file join $folder $bench $corner]
    foreach {name copy} $files {
        set source [file join $folder $name]
        if {![file exists $source]} {
            puts stderr "plots: $bench wrote no $name at $corner"
            set failed 1
            continue
        }
        file copy -force $source [file join $work $copy]
    }
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    return $log
}

# every value printed under a name in a run log, in order
proc printed {log name} {
    set values {}
    foreach {-> value} [regexp -all -inline "(?n)^$name = (\\S+)" $log] {
        lappend values [format %.0f $value]
    }
    return $values
}

# transfer and copy error
foreach corner $corners {
    run_plot_deck plot_transfer $corner [list transfer.dat transfer_$corner.dat]
}

# loop gains at typical
set a1_values {9.9e6 2.47e6 1.1e6 545e3 245e3 122.6e3}
set a1_names {"9.9 MOhm" "2.47 MOhm" "1.1 MOhm" "545 kOhm" "245 kOhm" "122.6 kOhm"}
set log [run_plot_deck plot_a1 typical [concat {*}[lmap r $a1_values {list a1_$r a1_$r.dat}]]]
set a1_margins [printed $log phase_margin_deg]

set a2_values {9.9e6 122.6e3}
set a2_names {"60.6 nA" "4.895 uA"}
set log [run_plot_deck plot_a2 typical [concat {*}[lmap r $a2_values {list a2_$r a2_$r.dat}]]]
set a2_margins [printed $log phase_margin_deg]

# noise at the three corners
set noise_rms {}
foreach corner $corners {
    set log [run_plot_deck plot_noise $corner [list noise.dat noise_$corner.dat]]
    if {![regexp {(?n)^current_na_rms = (\S+)} $log -> rms]} {
        puts stderr "plots: no integrated noise at $corner"
        set failed 1
        set rms 0
    }
    lappend noise_rms [format %.2f $rms]
}

if {[llength $a1_margins] != 6 || [llength $a2_margins] != 2} {
    puts stderr "plots: phase margins missing (A1 $a1_margins, A2 $a2_margins)"
    set failed 1
}

# gnuplot's word() keeps a double-quoted name with spaces as one word
proc words {list} {
    return [join [lmap item $list {string cat \" $item \"}] " "]
}

set blocks [string map [list _ {\_}] $netlists]
set settings [join [list \
    "data = '$work'" "out = '$out'" "blocks = '$blocks'" \
    "a1_values = '[words $a1_values]'" "a1_names = '[words $a1_names]'" "a1_margins = '$a1_margins'" \
    "a2_values = '[words $a2_values]'" "a2_names = '[words $a2_names]'" "a2_margins = '$a2_margins'" \
    "noise_rms = '$noise_rms'"] "; "]
if {[catch {exec gnuplot -e $settings doc/plots/plots.gp 2>@1} message]} {
    puts stderr $message
    set failed 1
}
foreach png [lsort [glob -nocomplain $out/*.png]] {
    puts "wrote $png, [file size $png] bytes"
    if {[file size $png] > 200000} {
        puts stderr "plots: $png is over 200 kB"
        set failed 1
    }
}
exit $failed
