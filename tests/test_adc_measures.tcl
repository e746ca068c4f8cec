# Converter bench measures in benches/measures against signals with known answers

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch build/test_adc_measures
file delete -force $scratch
file mkdir $scratch
source tests/common.tcl

# Every "name = value" line that a measure echoes, in order. The meas lines
# that ngspice prints itself are padded before the sign and left out.
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line -> name value]} {
            lappend result $name $value
        }
    }
    return $result
}

proc values {figures name} {
    set result {}
    foreach {key value} $figures {
        if {$key eq $name} {lappend result $value}
    }
    return $result
}

proc figure {figures name} {
    set found [values $figures $name]
    if {[llength $found] != 1} {return "$name printed [llength $found] times"}
    return [lindex $found 0]
}

# The value after a bare "name value" line, such as "measured 1"
proc flag {output name} {
    if {[regexp -line "^$name (\\S+)$" $output -> value]} {return $value}
    return "no $name line"
}

proc deck_params {deck} {
    set params {}
    foreach line [read_lines $deck] {
        if {[regexp {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {match name value} [regexp -all -inline {(\w+)=(\S+)} $assignments] {
                dict set params $name $value
            }
        }
    }
    return $params
}

# Decision time

# The edge and the output both cross 0.6 V halfway up their 1 ns and 2 ns ramps.
proc decision_expected {deck} {
    set params [deck_params $deck]
    dict with params {}
    return [expr {(($resolved + 1e-9) - ($second + 0.5e-9)) * 1e9}]
}

test decision-late {output 250 ns after the last compare edge, not the first} -body {
    set deck tests/cases/decision_rising.sp
    set output [ngspice $deck]
    set printed [figures $output]
    list [near [figure $printed decision_ns] [decision_expected $deck] 0.01] [flag $output sign_right]
} -result {ok 1}

test decision-early {output 125 ns after the edge} -body {
    set deck tests/cases/decision_early.sp
    set output [ngspice $deck]
    set printed [figures $output]
    list [near [figure $printed decision_ns] [decision_expected $deck] 0.01] [flag $output sign_right]
} -result {ok 1}

test decision-wrong-sign {the holding output rises: no time, sign wrong} -body {
    set output [ngspice tests/cases/decision_wrong_sign.sp]
    list [values [figures $output] decision_ns] [flag $output sign_right]
} -result {{} 0}

test decision-high-at-edge {an output high before the edge is no decision} -body {
    set output [ngspice tests/cases/decision_high_at_edge.sp]
    list [values [figures $output] decision_ns] [flag $output sign_right]
} -result {{} 0}

test decision-missing-vector {no holding output, no figure} -body {
    set output [ngspice tests/cases/decision_missing.sp]
    list [values [figures $output] decision_ns] [flag $output sign_right] [flag $output measured]
} -result {{} 0 0}

# Noise band

# Outputs of a one-pole approach (1 - exp(-t / tau)) at T / 4, T / 2 and 3 T / 4
proc band_deck {name integration time_constant {points 3}} {
    global scratch
    set deck $scratch/$name.sp
    set spacing [expr {$integration / 4.0}]
    set lines [list "* Noise band measure, integration $integration s, time constant $time_constant s" \
        "rload 1 0 1e3" ".control" "set num_threads=1" "op" \
        "let integration_time = $integration" "let spacing = $spacing"]
    foreach name [lrange {first second third} 0 $points-1] step {1 2 3} {
        lappend lines "let $name = [expr {1.7e-3 * (1 - exp(-$step * $spacing / $time_constant))}]"
    }
    lappend lines "source benches/measures/noise_band.ngs" "if measured eq 1" \
        "  echo \"band_hz = \$&band_hz\"" "  echo \"time_constant = \$&time_constant\"" "end" \
        "echo measured \$&measured" ".endc" ".end"
    write_file $deck [join $lines \n]\n
    return [ngspice $deck]
}

proc band_expected {integration time_constant} {
    set x [expr {$integration / $time_constant}]
    return [expr {(1 - exp(-2 * $x)) / (1 - exp(-$x)) ** 2 / (4 * $time_constant)}]
}

test band-two-time-constants {integration over two time constants of 50 ns} -body {
    set printed [figures [band_deck two 100e-9 50e-9]]
    # by hand: (1 - e^-4) / (1 - e^-2)^2 / (4 tau) = 1.31303 / (4 tau)
    list [relative [figure $printed time_constant] 50e-9 1e-6] \
        [relative [figure $printed band_hz] [band_expected 100e-9 50e-9] 1e-5] \
        [relative [figure $printed band_hz] [expr {1.31303 / (4 * 50e-9)}] 1e-4]
} -result {ok ok ok}

test band-short {a short integration is an ideal integrator, 1 / (2 T)} -body {
    set printed [figures [band_deck short 5e-9 100e-9]]
    list [relative [figure $printed time_constant] 100e-9 1e-5] \
        [relative [figure $printed band_hz] [expr {1 / (2 * 5e-9)}] 0.02]
} -result {ok ok}

test band-long {a long integration is the pole's own band, 1 / (4 tau)} -body {
    set printed [figures [band_deck long 400e-9 50e-9]]
    list [relative [figure $printed time_constant] 50e-9 1e-4] \
        [relative [figure $printed band_hz] [expr {1 / (4 * 50e-9)}] 1e-3]
} -result {ok ok}

test band-no-approach {outputs that do not approach a level give no band} -body {
    set deck $scratch/flat.sp
    write_file $deck [join [list "* Noise band measure on outputs that rise in a straight line" \
        "rload 1 0 1e3" ".control" "set num_threads=1" "op" "let integration_time = 100e-9" \
        "let spacing = 25e-9" "let first = 1e-3" "let second = 2e-3" "let third = 3e-3" \
        "source benches/measures/noise_band.ngs" "echo measured \$&measured" ".endc" ".end"] \n]\n
    set output [ngspice $deck]
    list [values [figures $output] band_hz] [flag $output measured]
} -result {{} 0}

test band-missing-vector {no third output, no band} -body {
    set output [band_deck missing 100e-9 50e-9 2]
    list [values [figures $output] band_hz] [flag $output measured]
} -result {{} 0}

# Droop

# held steps by jump just before the hold and then ramps by change over it
proc droop_deck {name jump change {start 1.5e-6} {stop 14.5e-6} {held 1}} {
    global scratch
    set deck $scratch/$name.sp
    set lines [list "* Droop measure, change $change V over the hold" \
        "vheld held_node 0 pwl(0 0.625 1.0u 0.625 1.01u [expr {0.625 + $jump}] 1.5u [expr {0.625 + $jump}]\
            14.5u [expr {0.625 + $jump + $change}] 15u [expr {0.625 + $jump + $change}])" \
        ".control" "set num_threads=1" "tran 10n 15u"]
    if {$held} {lappend lines "let held = v(held_node)"}
    lappend lines "let hold_start = $start" "let hold_end = $stop" "let lsb = 0.75 / 4096" \
        "source benches/measures/droop.ngs" "echo measured \$&measured" ".endc" ".end"
    write_file $deck [join $lines \n]\n
    return [ngspice $deck]
}

test droop-falling {10 uV down over the hold is 0.0546 LSB} -body {
    set output [droop_deck falling 0 -10e-6]
    relative [figure [figures $output] droop_lsb] [expr {10e-6 / (0.75 / 4096)}] 1e-4
} -result ok

test droop-rising {10 uV up reads the same as 10 uV down} -body {
    set output [droop_deck rising 0 10e-6]
    relative [figure [figures $output] droop_lsb] [expr {10e-6 / (0.75 / 4096)}] 1e-4
} -result ok

test droop-before-hold {a 1 mV step before the hold is not droop} -body {
    set output [droop_deck step_before 1e-3 -20e-6]
    relative [figure [figures $output] droop_lsb] [expr {20e-6 / (0.75 / 4096)}] 1e-4
} -result ok

test droop-reversed-window {a hold that ends before it starts gives no figure} -body {
    set output [droop_deck reversed 0 -10e-6 14.5e-6 1.5e-6]
    list [values [figures $output] droop_lsb] [flag $output measured]
} -result {{} 0}

test droop-missing-vector {no held waveform, no figure} -body {
    set output [droop_deck missing 0 -10e-6 1.5e-6 14.5e-6 0]
    list [values [figures $output] droop_lsb] [flag $output measured]
} -result {{} 0}

# Offset search

test offset-positive {flip 1.234 mV above vcm, with a pedestal on top} -body {
    set output [ngspice tests/cases/offset_search_positive.sp]
    list [near [figure [figures $output] offset_mv] 1.234 0.002] [flag $output measured]
} -result {ok 1}

test offset-negative {flip 2.5 mV below vcm, with half of the step reaching top} -body {
    set output [ngspice tests/cases/offset_search_negative.sp]
    list [near [figure [figures $output] offset_mv] -2.5 0.002] [flag $output measured]
} -result {ok 1}

test offset-outside {a flip outside the search range gives no figure} -body {
    set output [ngspice tests/cases/offset_search_outside.sp]
    list [values [figures $output] offset_mv] [flag $output measured]
} -result {{} 0}

test offset-missing-vector {no comp, no figure} -body {
    set output [ngspice tests/cases/offset_search_missing.sp]
    list [values [figures $output] offset_mv] [flag $output measured]
} -result {{} 0}

tcltest::cleanupTests
