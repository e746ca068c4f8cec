#!/usr/bin/env tclsh
# Real-number model against the transistors at one corner
#
# The model's parameters come from block simulations, each deck in model/decks:
#   mirror.sp      sense_mirror with the bias block's vcas: copy gain and offset
#   a2.sp          A2 alone in the wide range: transimpedance and A2's offset
#   a2_narrow.sp   the same in the narrow range (high_gain at vdd)
#   a1.sp          A1 with the mirror as its sink: potential error, offset and slope
# whole.sp runs the whole circuit over the transfer bench's 15 Rct values, and
# whole_narrow.sp over 15 values from 9.9 MOhm to 490.4 kOhm in the narrow
# range. The model is run under Verilator at the sensor currents found there.

set root [pwd]
source [file join $root model fit.tcl]
source [file join $root model verilate.tcl]

set points 15

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Writes a deck from its template into the run folder, runs it and returns its output
proc simulate {name} {
    global root run_folder header netlist
    set template [file join $root model decks $name.sp]
    set channel [open $template]
    set text [read $channel]
    close $channel
    set deck [file join $run_folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list \
        {$SIGNOFF_HEADER} $header \
        {$SIGNOFF_NETLIST} $netlist \
        {$ROOT} $root] $text]
    close $channel

    # stdout alone, because ngspice's notes on stderr can split its lines
    set log [file join $run_folder $name.log]
    set messages [file join $run_folder $name.err]
    set status [catch {exec ngspice -b $deck 2> $messages} output]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        error "$name: ngspice failed, see $log and $messages"
    }
    set channel [open $messages]
    set errors [read $channel]
    close $channel
    fit::check_run $name $output
    fit::check_run $name $errors
    return $output
}

proc main {} {
    global root run_folder header netlist points
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set run_folder [environment SIGNOFF_DIR]
    environment SIGNOFF_CORNER
    cd $run_folder

    # block simulations
    set mirror [fit::points mirror [simulate mirror] mirror_point 2 $points]
    set a2 [fit::points a2 [simulate a2] a2_point 3 $points]
    set a2_narrow [fit::points a2_narrow [simulate a2_narrow] a2_point 3 $points]
    set a1 [fit::points a1 [simulate a1] a1_point 2 $points]
    set parameters [fit::parameters $mirror $a2 $a2_narrow $a1]

    # the whole circuit in each range
    set whole [fit::points whole [simulate whole] whole_point 3 $points]
    set whole_narrow [fit::points whole_narrow [simulate whole_narrow] whole_point 3 $points]
    set currents [fit::column $whole 0]
    set narrow_currents [fit::column $whole_narrow 0]

    # the model at the same currents, noise off
    set binary [verilate::build [file join $run_folder verilator] $parameters]
    set output [file join $run_folder model.out]
    verilate::run $binary $currents $output
    set model [verilate::read_output $output $points]
    set narrow_output [file join $run_folder model_narrow.out]
    verilate::run $binary $narrow_currents $narrow_output 1 narrow
    set model_narrow [verilate::read_output $narrow_output $points]

    set transfer [fit::transfer_error $currents [fit::column $whole 1] [fit::column $model 2]]
    set potential [fit::worst_difference [fit::column $whole 2] [fit::column $model 3]]
    set narrow_transfer [fit::transfer_error $narrow_currents \
        [fit::column $whole_narrow 1] [fit::column $model_narrow 2]]

    puts "transfer_error_pct_fs = [format %.6g [dict get $transfer error_pct_fs]]"
    puts "full_scale_v = [format %.6g [dict get $transfer full_scale_v]]"
    puts "potential_difference_mv = [format %.6g [expr {1e3 * $potential}]]"
    puts "narrow_transfer_error_pct_fs = [format %.6g [dict get $narrow_transfer error_pct_fs]]"
    puts "narrow_full_scale_v = [format %.6g [dict get $narrow_transfer full_scale_v]]"
    puts [fit::print_parameters $parameters]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
