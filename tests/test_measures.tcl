# Bench measures in benches/measures against signals with known answers

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch build/test_measures
file delete -force $scratch
file mkdir $scratch
set pi [expr {acos(-1)}]
source tests/common.tcl

# Every "name = value" line, as a flat list of names and values in order
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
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

# The one value printed under a name
proc figure {figures name} {
    set found [values $figures $name]
    if {[llength $found] != 1} {return "$name printed [llength $found] times"}
    return [lindex $found 0]
}

# Values of the .param lines of a deck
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

# Time and value pairs of a PWL source in a deck
proc deck_pwl {deck source} {
    foreach line [read_lines $deck] {
        if {[regexp "^$source\\s.*pwl\\((\[^)\]*)\\)" $line -> points]} {return $points}
    }
    error "$deck has no PWL source $source"
}

# Fit

# Sensor currents of the transfer bench, 60.6 nA to 4.895 uA in 15 steps
set sweep {}
for {set k 0} {$k < 15} {incr k} {
    lappend sweep [expr {60.6e-9 * (4.895e-6 / 60.6e-9) ** ($k / 14.0)}]
}
set line [lmap current $sweep {expr {0.3 + 100e3 * $current}}]

# The op gives the vectors a plot. Without any analysis, batch mode also ends
# with an error.
proc fit_deck {name isens icopy vout {measure fit.ngs}} {
    global scratch
    set deck $scratch/$name.sp
    set copy [expr {$icopy eq "" ? "" : "compose icopy values $icopy"}]
    write_file $deck [join [list \
        "* Fit measure on a synthetic transfer curve" \
        "rload 1 0 1e3" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "compose isens values $isens" \
        $copy \
        "compose vout values $vout" \
        "source benches/measures/$measure" \
        ".endc" \
        ".end"] \n]\n
    return [clean_figures $deck]
}

# Least-squares line through the points, by sums
proc fit_expected {isens icopy vout} {
    set count [llength $isens]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xy 0.0
    set sum_xx 0.0
    foreach current $isens out $vout {
        set x [expr {$current * 1e6}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $out}]
        set sum_xy [expr {$sum_xy + $x * $out}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x ** 2)}]
    set offset [expr {($sum_y - $slope * $sum_x) / $count}]
    set full_scale [expr {$slope * 1e6 * ([lindex $isens end] - [lindex $isens 0])}]

    set worst 0.0
    foreach current $isens out $vout {
        set worst [expr {max($worst, abs($out - $offset - $slope * $current * 1e6))}]
    }
    return [dict create \
        transimpedance_kohm [expr {$slope * 1000}] \
        nonlinearity_pct_fs [expr {100 * $worst / $full_scale}] \
        copy_error_low_pct [expr {100 * abs([lindex $icopy 0] / [lindex $isens 0] - 1)}] \
        copy_error_high_pct [expr {100 * abs([lindex $icopy end] / [lindex $isens end] - 1)}]]
}

# Printed against expected fit figures, 1e-5 relative or 1e-9 % absolute
proc compare_fit {name isens icopy vout} {
    set printed [fit_deck $name $isens $icopy $vout]
    set result {}
    dict for {figure expected} [fit_expected $isens $icopy $vout] {
        lappend result [near [figure $printed $figure] $expected [expr {max(1e-9, abs($expected) * 1e-5)}]]
    }
    return $result
}

proc bumped {values index size} {
    lset values $index [expr {[lindex $values $index] + $size}]
    return $values
}

test fit-straight-line {100 kOhm line: slope exact, no nonlinearity, no copy error} -body {
    set printed [fit_deck straight $sweep $sweep $line]
    list [relative [figure $printed transimpedance_kohm] 100 1e-6] \
        [near [figure $printed nonlinearity_pct_fs] 0 1e-6] \
        [near [figure $printed copy_error_low_pct] 0 1e-9] \
        [near [figure $printed copy_error_high_pct] 0 1e-9]
} -result {ok ok ok ok}

test fit-bump-size {a bump of 1 % FS at the last point, against the closed form} -body {
    # The bump is 1 % of the 0.4834 V span of the line. Its own residual is
    # bump (1 - leverage), and the fitted slope grows with it.
    set printed [fit_deck bump_size $sweep $sweep [bumped $line end 4.834e-3]]
    set mean 0.0
    foreach current $sweep {set mean [expr {$mean + $current * 1e6 / 15}]}
    set spread 0.0
    foreach current $sweep {set spread [expr {$spread + ($current * 1e6 - $mean) ** 2}]}
    set last [expr {[lindex $sweep end] * 1e6}]
    set slope [expr {0.1 + 4.834e-3 * ($last - $mean) / $spread}]
    set residual [expr {4.834e-3 * (1 - 1 / 15.0 - ($last - $mean) ** 2 / $spread)}]
    set full_scale [expr {$slope * ($last - [lindex $sweep 0] * 1e6)}]
    list [relative [figure $printed transimpedance_kohm] [expr {$slope * 1000}] 1e-5] \
        [relative [figure $printed nonlinearity_pct_fs] [expr {100 * $residual / $full_scale}] 1e-5]
} -result {ok ok}

test fit-bump-low-positive {+2 mV bump at the first point} -body {
    compare_fit bump_low_positive $sweep $sweep [bumped $line 0 2e-3]
} -result {ok ok ok ok}

test fit-bump-low-negative {-2 mV bump at the first point} -body {
    compare_fit bump_low_negative $sweep $sweep [bumped $line 0 -2e-3]
} -result {ok ok ok ok}

test fit-bump-high-positive {+2 mV bump at the last point} -body {
    compare_fit bump_high_positive $sweep $sweep [bumped $line end 2e-3]
} -result {ok ok ok ok}

test fit-bump-high-negative {-2 mV bump at the last point} -body {
    compare_fit bump_high_negative $sweep $sweep [bumped $line end -2e-3]
} -result {ok ok ok ok}

test fit-worst-of-two {a large bump late and a small one early, then the reverse} -body {
    set late [bumped [bumped $line 2 1e-3] 12 -3e-3]
    set early [bumped [bumped $line 2 -3e-3] 12 1e-3]
    concat [compare_fit worst_late $sweep $sweep $late] [compare_fit worst_early $sweep $sweep $early]
} -result {ok ok ok ok ok ok ok ok}

test fit-copy-error-sign {+3 % low and -3 % high both read 3, and the reverse} -body {
    set high_low [bumped [bumped $sweep 0 [expr {0.03 * [lindex $sweep 0]}]] end [expr {-0.03 * [lindex $sweep end]}]]
    set low_high [bumped [bumped $sweep 0 [expr {-0.03 * [lindex $sweep 0]}]] end [expr {0.03 * [lindex $sweep end]}]]
    set first [fit_deck copy_high_low $sweep $high_low $line]
    set second [fit_deck copy_low_high $sweep $low_high $line]
    lmap printed [list $first $second] {
        list [near [figure $printed copy_error_low_pct] 3 1e-5] [near [figure $printed copy_error_high_pct] 3 1e-5]
    }
} -result {{ok ok} {ok ok}}

test fit-zero-current {a point without sensor current prints no figure} -body {
    fit_deck zero_current [lreplace $sweep 7 7 0] $sweep $line
} -result {}

test fit-falling-output {an output that falls with the current prints no figure} -body {
    fit_deck falling $sweep $sweep [lreverse $line]
} -result {}

test fit-missing-vector {no vout, no figure} -body {
    set output [ngspice tests/cases/missing_fit.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

# Line fit alone, for the macro, whose pins carry no copy current

test line-fit-straight {100 kOhm line: slope exact, no nonlinearity, no copy figures} -body {
    set printed [fit_deck line_straight $sweep "" $line line_fit.ngs]
    list [near [figure $printed transimpedance_kohm] 100 1e-6] [near [figure $printed nonlinearity_pct_fs] 0 1e-6] \
        [values $printed copy_error_low_pct]
} -result {ok ok {}}

test line-fit-bump-high {+2 mV bump at the last point, against the closed form} -body {
    set bumped [bumped $line end 2e-3]
    set printed [fit_deck line_bump $sweep "" $bumped line_fit.ngs]
    set expected [fit_expected $sweep $sweep $bumped]
    list [relative [figure $printed transimpedance_kohm] [dict get $expected transimpedance_kohm] 1e-5] \
        [relative [figure $printed nonlinearity_pct_fs] [dict get $expected nonlinearity_pct_fs] 1e-5]
} -result {ok ok}

test line-fit-missing-vector {no vout, no figure} -body {
    set output [ngspice tests/cases/missing_line_fit.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

# Phase margin

test margin-two-pole {crossover and margin of gain / ((1 + s/p1) (1 + s/p2))} -body {
    set deck tests/cases/loop_two_pole.sp
    set params [deck_params $deck]
    dict with params {}
    set p1 [expr {1 / ($r1 * $c1)}]
    set p2 [expr {1 / ($r2 * $c2)}]
    # |T| = 1 is a quadratic in w^2
    set a [expr {1 / ($p1 * $p2) ** 2}]
    set b [expr {1 / $p1 ** 2 + 1 / $p2 ** 2}]
    set c [expr {1 - $gain ** 2}]
    set w [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / $pi}]

    set printed [clean_figures $deck]
    list [relative [figure $printed crossover] [expr {$w / (2 * $pi)}] 1e-4] \
        [near [figure $printed phase_margin_deg] $margin 0.01] \
        [near [figure $printed phase_at_crossover] [expr {$margin - 180}] 0.01]
} -result {ok ok ok}

test margin-negative {three poles: the phase passes -180 degrees before crossover} -body {
    set deck tests/cases/loop_three_pole.sp
    set params [deck_params $deck]
    dict with params {}
    set poles [list [expr {1 / ($r1 * $c1)}] [expr {1 / ($r2 * $c2)}] [expr {1 / ($r3 * $c3)}]]
    # |T| falls with w, so bisect log w for |T| = 1
    set low [expr {log(1.0)}]
    set high [expr {log(1e9)}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set magnitude $gain
        foreach pole $poles {set magnitude [expr {$magnitude / hypot(1, exp($middle) / $pole)}]}
        if {$magnitude > 1} {set low $middle} else {set high $middle}
    }
    set w [expr {exp($middle)}]
    set margin 180.0
    foreach pole $poles {set margin [expr {$margin - atan($w / $pole) * 180 / $pi}]}

    set printed [clean_figures $deck]
    list [expr {$margin < -5}] \
        [relative [figure $printed crossover] [expr {$w / (2 * $pi)}] 1e-4] \
        [near [figure $printed phase_margin_deg] $margin 0.01]
} -result {1 ok ok}

test margin-no-crossing {a loop below 0 dB prints no figure, whatever crossover held} -body {
    set output [ngspice tests/cases/loop_below_unity.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

test margin-missing-vector {no loop, no figure} -body {
    set output [ngspice tests/cases/missing_loop.sp]
    list [figures $output] [regexp -all -line {^measured 0$} $output]
} -result {{} 1}

# Double injection

test injection-toy-loop {combined loop gain equals gain Zl / (Zs + Zl)} -body {
    set deck tests/cases/double_injection.sp
    set printed [clean_figures $deck]
    set frequencies [values $printed frequency_hz]
    set result [llength $frequencies]
    set params [deck_params $deck]
    dict with params {}
    foreach frequency $frequencies real [values $printed loop_real] imaginary [values $printed loop_imag] {
        # gain Zl / (Zs + Zl) = gain Ys / (Ys + Yl), with Y = 1/R + j w C
        set w [expr {2 * $pi * $frequency}]
        set source_g [expr {1 / $rs}]
        set source_b [expr {$w * $cs}]
        set total_g [expr {$source_g + 1 / $rl}]
        set total_b [expr {$source_b + $w * $cl}]
        set denominator [expr {$total_g ** 2 + $total_b ** 2}]
        set expected_real [expr {$gain * ($source_g * $total_g + $source_b * $total_b) / $denominator}]
        set expected_imaginary [expr {$gain * ($source_b * $total_g - $source_g * $total_b) / $denominator}]
        set error [expr {hypot($real - $expected_real, $imaginary - $expected_imaginary)}]
        lappend result [near $error 0 [expr {1e-5 * hypot($expected_real, $expected_imaginary)}]]
    }
    return $result
} -result {6 ok ok ok ok ok ok}

test injection-missing-vector {no load current: no loop gain, so no phase margin} -body {
    set output [ngspice tests/cases/missing_injection.sp]
    list [figures $output] [regexp -all -line {^measured 0$} $output]
} -result {{} 2}

# Settling time

# Last time a PWL waveform crosses the edge of its band around final
proc last_crossing {points final band} {
    set last 0.0
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        foreach edge [list [expr {$final - $band}] [expr {$final + $band}]] {
            if {$value == $next_value} continue
            set share [expr {($edge - $value) / ($next_value - $value)}]
            if {$share >= 0 && $share <= 1} {
                set last [expr {max($last, $time + $share * ($next_time - $time))}]
            }
        }
    }
    return $last
}

# Expected potential_in, out_in and settle_ms of a settle deck
proc settle_expected {deck} {
    set params [deck_params $deck]
    dict with params {}
    set potential_in [last_crossing [deck_pwl $deck vpotential] 0 $potential_band]
    set out_in [last_crossing [deck_pwl $deck vout] $out_final $out_band]
    return [list $potential_in $out_in [expr {max($potential_in, $out_in) * 1000}]]
}

proc compare_settle {deck} {
    set printed [clean_figures $deck]
    set result {}
    foreach name {potential_in out_in settle_ms} expected [settle_expected $deck] {
        lappend result [relative [figure $printed $name] $expected 1e-5]
    }
    return $result
}

test settle-potential-last {potential settles after the output} -body {
    set expected [settle_expected tests/cases/settle_potential_last.sp]
    list [expr {[lindex $expected 0] > [lindex $expected 1]}] {*}[compare_settle tests/cases/settle_potential_last.sp]
} -result {1 ok ok ok}

test settle-output-last {output settles after the potential} -body {
    set expected [settle_expected tests/cases/settle_output_last.sp]
    list [expr {[lindex $expected 1] > [lindex $expected 0]}] {*}[compare_settle tests/cases/settle_output_last.sp]
} -result {1 ok ok ok}

test settle-potential-inside {a potential that never left its band settles at 0, with no failed meas} -body {
    set deck tests/cases/settle_potential_inside.sp
    set printed [clean_figures $deck]
    lassign [settle_expected $deck] potential_in out_in settled
    list $potential_in [values $printed potential_in] \
        [relative [figure $printed out_in] $out_in 1e-5] \
        [relative [figure $printed settle_ms] $settled 1e-5]
} -result {0.0 {} ok ok}

test settle-output-inside {an output that never left its band settles at 0, with no failed meas} -body {
    set deck tests/cases/settle_output_inside.sp
    set printed [clean_figures $deck]
    lassign [settle_expected $deck] potential_in out_in settled
    list $out_in [values $printed out_in] \
        [relative [figure $printed potential_in] $potential_in 1e-5] \
        [relative [figure $printed settle_ms] $settled 1e-5]
} -result {0.0 {} ok ok}

test settle-never-output {output outside its band at the end prints no figure} -body {
    set output [ngspice tests/cases/settle_never_output.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

test settle-never-potential {potential outside its band at the end prints no figure} -body {
    set output [ngspice tests/cases/settle_never_potential.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

test settle-missing-vector {no output miss, no figure} -body {
    set output [ngspice tests/cases/missing_settle.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

# Sourcing

# With a plain title line, ngspice's source loads the file as an empty circuit
# in place of the bench's, and the next reset and op run that one.
test source-script-header {every measure starts with *ng_script} -body {
    lmap script [lsort [glob benches/measures/*.ngs]] {
        if {[lindex [read_lines $script] 0] eq "*ng_script"} continue
        set script
    }
} -result {}

test source-keeps-circuit {the caller's circuit still runs after each measure} -body {
    set printed [figures [ngspice tests/cases/source_keeps_circuit.sp]]
    list [values $printed measured] [values $printed middle_v]
} -result {{0 0 0 0 0} {1 1 1 1 1}}

# Copy shift at compliance

# Deck that hands the measure two signed copy errors and two ce misses
proc copy_shift_deck {name errors misses} {
    set deck $::scratch/$name.sp
    set lines [list "* Copy shift: $name" "rtie tie 0 1k" .control op]
    lappend lines "let errors = vector(2)" "let misses = vector(2)"
    foreach index {0 1} {
        lappend lines "let errors\[$index\] = [lindex $errors $index]"
        lappend lines "let misses\[$index\] = [lindex $misses $index]"
    }
    lappend lines "source benches/measures/copy_shift.ngs" {echo measured $&measured} .endc .end
    write_file $deck [join $lines \n]\n
    return [clean_figures $deck]
}

proc copy_shift {name errors misses} {
    set printed [copy_shift_deck $name $errors $misses]
    return [list [values $printed copy_error_pct] [values $printed copy_shift_pct]]
}

test copy-shift-known {-0.01 % at 0.30 V and 0.05 % at 0.25 V: error 0.05, shift 0.06} -body {
    lassign [copy_shift known {-0.01 0.05} {1e-4 2e-4}] error shift
    list [near $error 0.05 1e-9] [near $shift 0.06 1e-9]
} -result {ok ok}

test copy-shift-sign {the same copy with both signs swapped reads the same} -body {
    lassign [copy_shift swapped {0.01 -0.05} {1e-4 2e-4}] error shift
    list [near $error 0.05 1e-9] [near $shift 0.06 1e-9]
} -result {ok ok}

test copy-shift-order {the error is the one at 0.25 V, in both orders of unequal errors} -body {
    lassign [copy_shift rising {0.02 0.08} {0 0}] rising_error rising_shift
    lassign [copy_shift falling {0.08 0.02} {0 0}] falling_error falling_shift
    list [near $rising_error 0.08 1e-9] [near $falling_error 0.02 1e-9] \
        [near $rising_shift 0.06 1e-9] [near $falling_shift 0.06 1e-9]
} -result {ok ok ok ok}

test copy-shift-missed-target {a ce 5 mV off its target prints no figure, at either point} -body {
    list [copy_shift first_off {0 0.05} {5e-3 0}] [copy_shift second_off {0 0.05} {0 5e-3}]
} -result {{{} {}} {{} {}}}

test copy-shift-missing-vector {no ce misses, no figure} -body {
    set output [ngspice tests/cases/missing_copy_shift.sp]
    list [figures $output] [regexp -all -line {^measured 0$} $output]
} -result {{} 1}

# Copy current probe

test copy-probe-current {the probe reads the 1 uA into pin 10, and the saves outlast reset} -body {
    set printed [clean_figures tests/cases/copy_probe.sp]
    list [near [figure $printed icopy] 1e-6 1e-12] [near [figure $printed isupply] 1.001e-3 1e-9]
} -result {ok ok}

# Range ratio

proc ratio_deck {name currents outs narrow_slope} {
    global scratch
    set deck $scratch/ratio_$name.sp
    write_file $deck [join [list \
        "* Range ratio measure on a synthetic wide sweep" \
        "rload 1 0 1e3" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "compose wide_current values $currents" \
        "compose wide_out values $outs" \
        "let narrow_slope = $narrow_slope" \
        "source benches/measures/range_ratio.ngs" \
        ".endc" \
        ".end"] \n]\n
    return [clean_figures $deck]
}

test range-ratio-known {100 kOhm wide and 0.4 V/uA narrow: ratio 4} -body {
    set printed [ratio_deck known $sweep $line 0.4]
    list [relative [figure $printed range_ratio] 4 1e-6] \
        [relative [figure $printed wide_transimpedance_kohm] 100 1e-6]
} -result {ok ok}

test range-ratio-inverse {400 kOhm wide and 0.1 V/uA narrow: ratio 0.25} -body {
    set steep [lmap current $sweep {expr {0.3 + 400e3 * $current}}]
    set printed [ratio_deck inverse $sweep $steep 0.1]
    list [relative [figure $printed range_ratio] 0.25 1e-6] \
        [relative [figure $printed wide_transimpedance_kohm] 400 1e-6]
} -result {ok ok}

test range-ratio-nonpositive-current {a zero or a negative wide current prints no figure} -body {
    list [ratio_deck zero_current [lreplace $sweep 7 7 0] $line 0.4] \
        [ratio_deck negative_current [lreplace $sweep 7 7 -1e-7] $line 0.4]
} -result {{} {}}

# Rounding leaves the spread of equal currents a little above or below zero,
# depending on the value, so every current of the sweep is tried.
test range-ratio-equal-currents {equal wide currents print no figure, at any current of the sweep} -body {
    set printed_at {}
    foreach current $sweep {
        set printed [ratio_deck equal [lrepeat 15 $current] $line 0.4]
        if {[llength $printed]} {lappend printed_at $current $printed}
    }
    return $printed_at
} -result {}

test range-ratio-missing-vector {no wide_out, no figure} -body {
    set output [ngspice tests/cases/range_ratio_missing.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

# Range change

set change_names {settle_us potential_error_mv sum_excursion_mv out_excursion_mv}

# Printed figures against lists of expected values, 0.05 us or 0.05 mV
proc compare_change {deck expected} {
    set printed [clean_figures $deck]
    set result {}
    dict for {name wanted} $expected {
        set found [values $printed $name]
        if {[llength $found] != [llength $wanted]} {
            lappend result "$name printed [llength $found] times"
            continue
        }
        foreach value $found target $wanted {
            lappend result [near $value $target 0.05]
        }
    }
    return $result
}

proc change_values {output} {
    set printed [figures $output]
    return [lmap name $::change_names {values $printed $name}]
}

test range-change-up {0.4 V to 0.7 V: settles after 3 us, 10 mV over, potential +6 mV, sum up 50 mV} -body {
    compare_change tests/cases/range_change_up.sp \
        {settle_us 3 potential_error_mv 6 sum_excursion_mv 50 out_excursion_mv 10}
} -result {ok ok ok ok}

test range-change-down {0.7 V to 0.4 V: settles after 5 us, 15 mV under, potential -8 mV, sum down 30 mV} -body {
    compare_change tests/cases/range_change_down.sp \
        {settle_us 5 potential_error_mv -8 sum_excursion_mv 30 out_excursion_mv 15}
} -result {ok ok ok ok}

test range-change-both {both changes in one run, each from its own window} -body {
    compare_change tests/cases/range_change_both.sp \
        {settle_us {3 5} potential_error_mv {6 -8} sum_excursion_mv {50 30} out_excursion_mv {10 15}}
} -result {ok ok ok ok ok ok ok ok}

test range-change-unsettled {out outside its band at the end of the window prints no figure} -body {
    set output [ngspice tests/cases/range_change_unsettled.sp]
    list [change_values $output] [regexp -line {^measured 0$} $output] \
        [regexp -line {^range_change: out not within} $output]
} -result {{{} {} {} {}} 1 1}

test range-change-run-end {the same, with the window ending at the last time point} -body {
    set output [ngspice tests/cases/range_change_run_end.sp]
    list [change_values $output] [regexp -line {^measured 0$} $output]
} -result {{{} {} {} {}} 1}

test range-change-missing-vector {no sum_v, no figure} -body {
    set output [ngspice tests/cases/range_change_missing.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

# Overrange recovery

proc recovery_values {output} {
    return [values [figures $output] recovery_us]
}

test recovery-down {from the rail down, through the band and under it: in for good 11.52 us after the change} -body {
    set printed [clean_figures tests/cases/recovery_down.sp]
    near [figure $printed recovery_us] 11.52 0.05
} -result ok

test recovery-up {from below, ringing out of the band once: in for good 6.9 us after the change} -body {
    set printed [clean_figures tests/cases/recovery_up.sp]
    near [figure $printed recovery_us] 6.9 0.05
} -result ok

test recovery-inside {an out inside the band from the change on recovers at 0, with no failed meas} -body {
    set printed [clean_figures tests/cases/recovery_inside.sp]
    figure $printed recovery_us
} -result 0

test recovery-unsettled {out outside its band at the end of the window prints no figure} -body {
    set output [ngspice tests/cases/recovery_unsettled.sp]
    list [recovery_values $output] [regexp -line {^measured 0$} $output] \
        [regexp -line {^recovery: out not within} $output]
} -result {{} 1 1}

test recovery-run-end {the same, with the window ending at the last time point} -body {
    set output [ngspice tests/cases/recovery_run_end.sp]
    list [recovery_values $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

test recovery-missing-vector {no out_v, no figure} -body {
    set output [ngspice tests/cases/recovery_missing.sp]
    list [figures $output] [regexp -line {^measured 0$} $output]
} -result {{} 1}

tcltest::cleanupTests
