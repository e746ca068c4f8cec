# Model fit, comparison, spectrum and the Verilator model against known answers

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch build/test_model
file delete -force $scratch
file mkdir $scratch
source tests/common.tcl
source model/fit.tcl
source model/verilate.tcl
source model/spectrum.tcl
source records/records_lib.tcl
set pi [expr {acos(-1)}]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The error message of a script that must fail, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# Sensor currents of the transfer bench, 60.6 nA to 4.895 uA in 15 steps
set sweep {}
for {set k 0} {$k < 15} {incr k} {
    lappend sweep [expr {60.6e-9 * (4.895e-6 / 60.6e-9) ** ($k / 14.0)}]
}
set line [lmap current $sweep {expr {0.3 + 100e3 * $current}}]

proc bumped {values index size} {
    lset values $index [expr {[lindex $values $index] + $size}]
    return $values
}

# Narrow range, 60.6 nA to 1.2235 uA in 15 steps
set narrow_sweep {}
for {set k 0} {$k < 15} {incr k} {
    lappend narrow_sweep [expr {60.6e-9 * (1.2235e-6 / 60.6e-9) ** ($k / 14.0)}]
}

# Block rows with known parameters: gain 0.998, offset 2 nA, 99 kOhm, A2
# offset -1.5 mV, in the narrow range 399 kOhm and +0.8 mV, potential 3 mV
# less 400 Ohm times the current
proc synthetic_blocks {sweep} {
    global narrow_sweep
    set mirror [lmap current $sweep {list $current [expr {0.998 * $current + 2e-9}]}]
    set a2 [lmap current $sweep {list $current [expr {0.3 - 1.5e-3 + 99e3 * $current}] 0.3}]
    set a2_narrow [lmap current $narrow_sweep {list $current [expr {0.3 + 0.8e-3 + 399e3 * $current}] 0.3}]
    set a1 [lmap current $sweep {list $current [expr {3e-3 - 400 * $current}]}]
    return [list $mirror $a2 $a2_narrow $a1]
}

# Line fit

test line-known {slope and intercept of an exact line} -body {
    set fitted [fit::line $sweep $line]
    list [relative [dict get $fitted slope] 100e3 1e-9] [near [dict get $fitted intercept] 0.3 1e-12]
} -result {ok ok}

test line-falling {a falling line keeps its sign} -body {
    set fitted [fit::line $sweep [lreverse $line]]
    expr {[dict get $fitted slope] < 0}
} -result 1

test line-too-short {two points are not enough} -body {
    failure {fit::line {1 2} {3 4}}
} -result {line fit: 2 points, at least 3 needed}

test line-unequal {abscissae and ordinates must pair} -body {
    failure {fit::line {1 2 3} {3 4}}
} -result {line fit: 3 abscissae and 2 ordinates}

# Parameters

test parameters-known {each parameter from its own block} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set parameters [fit::parameters $mirror $a2 $a2_narrow $a1]
    dict with parameters {}
    list [relative $COPY_GAIN 0.998 1e-9] \
        [near $COPY_OFFSET_A 2e-9 1e-15] \
        [relative $TRANSIMPEDANCE_OHM 99e3 1e-9] \
        [near $A2_OFFSET_V -1.5e-3 1e-9] \
        [relative $TRANSIMPEDANCE_NARROW_OHM 399e3 1e-9] \
        [near $A2_OFFSET_NARROW_V 0.8e-3 1e-9] \
        [near $POTENTIAL_OFFSET_V 3e-3 1e-9] \
        [relative $POTENTIAL_SLOPE_OHM -400 1e-6]
} -result {ok ok ok ok ok ok ok ok}

test parameters-reference {A2's offset is taken from the reference that the block saw} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set shifted [lmap row $a2 {list [lindex $row 0] [lindex $row 1] 0.2985}]
    near [dict get [fit::parameters $mirror $shifted $a2_narrow $a1] A2_OFFSET_V] 0 1e-9
} -result ok

test parameters-narrow-reference {the narrow offset is taken from the narrow run's own reference} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set shifted [lmap row $a2_narrow {list [lindex $row 0] [lindex $row 1] 0.3008}]
    set parameters [fit::parameters $mirror $a2 $shifted $a1]
    list [near [dict get $parameters A2_OFFSET_NARROW_V] 0 1e-9] [near [dict get $parameters A2_OFFSET_V] -1.5e-3 1e-9]
} -result {ok ok}

test parameters-ranges-swapped {wide and narrow runs given the other way round fail} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    failure {fit::parameters $mirror $a2_narrow $a2 $a1}
} -result {A2 narrow: 99 kOhm, not above the wide range's 399 kOhm}

test parameters-narrow-falling {a narrow out that falls with the copy fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set falling [lmap row $a2_narrow {list [lindex $row 0] [expr {0.6 - [lindex $row 1]}] 0.3}]
    failure {fit::parameters $mirror $a2 $falling $a1}
} -result {A2 narrow: out does not rise with the copy current}

test parameters-narrow-missing {a narrow run with no rows fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    failure {fit::parameters $mirror $a2 {} $a1}
} -result {A2 narrow: line fit: 0 points, at least 3 needed}

test parameters-inverted-copy {a copy that falls with the sensed current fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set inverted [lmap row $mirror {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
    failure {fit::parameters $inverted $a2 $a2_narrow $a1}
} -result {mirror: the copy does not rise with the sensed current}

test parameters-falling-out {an out that falls with the copy fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set falling [lmap row $a2 {list [lindex $row 0] [expr {0.6 - [lindex $row 1]}] 0.3}]
    failure {fit::parameters $mirror $falling $a2_narrow $a1}
} -result {A2: out does not rise with the copy current}

test parameters-negative-sensor {a negative sensed current fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    lset mirror 3 0 -1e-7
    failure {fit::parameters $mirror $a2 $a2_narrow $a1}
} -result {mirror: a sensed current is not positive}

# Comparison

test compare-equal {a model equal to the transistors differs by 0} -body {
    set result [fit::transfer_error $sweep $line $line]
    list [near [dict get $result error_pct_fs] 0 1e-12] \
        [relative [dict get $result full_scale_v] [expr {100e3 * ([lindex $sweep end] - [lindex $sweep 0])}] 1e-9]
} -result {ok ok}

test compare-offset-both-signs {a 2.4 mV offset is 0.5 % of the 0.4834 V full scale, either sign} -body {
    set full_scale [expr {100e3 * ([lindex $sweep end] - [lindex $sweep 0])}]
    set offset [expr {0.005 * $full_scale}]
    lmap sign {1 -1} {
        set model [lmap value $line {expr {$value + $sign * $offset}}]
        near [dict get [fit::transfer_error $sweep $line $model] error_pct_fs] 0.5 1e-9
    }
} -result {ok ok}

test compare-full-scale-from-transistors {the full scale is the transistors' slope, not the model's} -body {
    set model [lmap current $sweep {expr {0.3 + 200e3 * $current}}]
    set result [fit::transfer_error $sweep $line $model]
    set span [expr {[lindex $sweep end] - [lindex $sweep 0]}]
    set expected [expr {100 * 100e3 * [lindex $sweep end] / (100e3 * $span)}]
    relative [dict get $result error_pct_fs] $expected 1e-9
} -result ok

test compare-worst-both-orders {the larger of two unequal bumps, early or late} -body {
    set full_scale [expr {100e3 * ([lindex $sweep end] - [lindex $sweep 0])}]
    set late [bumped [bumped $line 2 1e-3] 12 -3e-3]
    set early [bumped [bumped $line 2 -3e-3] 12 1e-3]
    lmap model [list $late $early] {
        set result [fit::transfer_error $sweep $line $model]
        list [near [dict get $result error_pct_fs] [expr {100 * 3e-3 / $full_scale}] 1e-9] [dict get $result worst_index]
    }
} -result {{ok 12} {ok 2}}

test compare-falling-transistors {transistors whose out falls with the current fail} -body {
    failure {fit::transfer_error $sweep [lreverse $line] $line}
} -result {comparison: the transistors' out does not rise with the current}

test compare-missing-point {one model point missing fails} -body {
    failure {fit::transfer_error $sweep $line [lrange $line 1 end]}
} -result {comparison: 15 currents, 15 transistor and 14 model outputs}

test worst-difference-both-orders {worst of unequal differences, either way round} -body {
    list [fit::worst_difference {0 0 0} {0.001 -0.003 0}] [fit::worst_difference {0 0 0} {-0.003 0.001 0}]
} -result {0.003 0.003}

# Nonlinearity

test nonlinearity-straight {an exact line has none} -body {
    set result [fit::nonlinearity $sweep $line]
    list [near [dict get $result nonlinearity_pct_fs] 0 1e-9] [relative [dict get $result slope] 100e3 1e-9]
} -result {ok ok}

test nonlinearity-bump {a bump of 1 % FS at the last point, against the closed form} -body {
    # The bump's own residual is bump (1 - leverage), and the fitted slope grows with it.
    set result [fit::nonlinearity $sweep [bumped $line end 4.834e-3]]
    set mean 0.0
    foreach current $sweep {set mean [expr {$mean + $current / 15}]}
    set spread 0.0
    foreach current $sweep {set spread [expr {$spread + ($current - $mean) ** 2}]}
    set last [lindex $sweep end]
    set slope [expr {100e3 + 4.834e-3 * ($last - $mean) / $spread}]
    set residual [expr {4.834e-3 * (1 - 1 / 15.0 - ($last - $mean) ** 2 / $spread)}]
    set full_scale [expr {$slope * ($last - [lindex $sweep 0])}]
    list [relative [dict get $result slope] $slope 1e-9] \
        [relative [dict get $result nonlinearity_pct_fs] [expr {100 * $residual / $full_scale}] 1e-9]
} -result {ok ok}

# Worst residual of a curve about the line that fit::nonlinearity found, and where
proc worst_residual {sweep curve fitted} {
    set worst 0.0
    set worst_index -1
    set index 0
    foreach current $sweep value $curve {
        set deviation [expr {abs($value - [dict get $fitted intercept] - [dict get $fitted slope] * $current)}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

test nonlinearity-worst-both-orders {the larger of two unequal bumps, early or late} -body {
    set late [bumped [bumped $line 3 0.5e-3] 11 -2e-3]
    set early [bumped [bumped $line 3 -2e-3] 11 0.5e-3]
    lmap curve [list $late $early] {
        set fitted [fit::nonlinearity $sweep $curve]
        lassign [worst_residual $sweep $curve $fitted] worst index
        list $index [relative [dict get $fitted nonlinearity_pct_fs] [expr {100 * $worst / [dict get $fitted full_scale_v]}] 1e-9]
    }
} -result {{11 ok} {3 ok}}

test nonlinearity-falling {an out that falls with the current fails} -body {
    failure {fit::nonlinearity $sweep [lreverse $line]}
} -result {nonlinearity: out does not rise with the current}

# Printed parameters

test parameters-round-trip {printed parameters read back to the same values} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set parameters [fit::parameters $mirror $a2 $a2_narrow $a1]
    set back [fit::read_parameters "transfer_error_pct_fs = 0.01\n[fit::print_parameters $parameters]\n"]
    lmap name [dict keys $parameters] {relative [dict get $back $name] [dict get $parameters $name] 1e-9}
} -result {ok ok ok ok ok ok ok ok}

test parameters-printed-units {the bench prints kOhm, nA and mV} -body {
    fit::print_parameters [dict create COPY_GAIN 0.998 COPY_OFFSET_A 2e-9 TRANSIMPEDANCE_OHM 99e3 \
        A2_OFFSET_V -1.5e-3 TRANSIMPEDANCE_NARROW_OHM 399e3 A2_OFFSET_NARROW_V 0.8e-3 \
        POTENTIAL_OFFSET_V 3e-3 POTENTIAL_SLOPE_OHM -400]
} -result "copy_gain = 0.998\ncopy_offset_na = 2\ntransimpedance_kohm = 99\na2_offset_mv = -1.5\ntransimpedance_narrow_kohm = 399\na2_offset_narrow_mv = 0.8\npotential_offset_mv = 3\npotential_slope_kohm = -0.4"

test parameters-missing {a parameter that the run did not print fails} -body {
    failure {fit::read_parameters "copy_gain = 1\ncopy_offset_na = 0\n"}
} -result {parameter transimpedance_kohm printed 0 times}

test parameters-narrow-missing-printed {a log from before the narrow range fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set text [fit::print_parameters [fit::parameters $mirror $a2 $a2_narrow $a1]]
    failure {fit::read_parameters [regsub -all -line {^transimpedance_narrow_kohm = .*$} $text {}]}
} -result {parameter transimpedance_narrow_kohm printed 0 times}

test parameters-narrow-garbled {a narrow parameter that is not a number fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set text [fit::print_parameters [fit::parameters $mirror $a2 $a2_narrow $a1]]
    failure {fit::read_parameters [regsub -line {^a2_offset_narrow_mv = .*$} $text {a2_offset_narrow_mv = nan}]}
} -result {a2_offset_narrow_mv is not a number: 'nan'}

test parameters-twice {a parameter printed twice fails} -body {
    lassign [synthetic_blocks $sweep] mirror a2 a2_narrow a1
    set text [fit::print_parameters [fit::parameters $mirror $a2 $a2_narrow $a1]]
    failure {fit::read_parameters "$text\ncopy_gain = 1"}
} -result {parameter copy_gain printed 2 times}

# Records

test record-figure {one value under a name, or an error} -body {
    set text "current_na_rms = 0.5123\noutput_uv_rms = 51\nfull_scale_v = 0.48\nfull_scale_v = 0.49\n"
    list [records::figure $text current_na_rms] [failure {records::figure $text full_scale_v}] \
        [failure {records::figure $text missing_v}]
} -result {0.5123 {full_scale_v printed 2 times} {missing_v printed 0 times}}

test record-netlists {extracted and schematic blocks from signoff's note} -body {
    list [records::netlists "Not a sign-off. Schematic of control_amp, bias; runs in build/signoff/x"] \
        [records::netlists "Not a sign-off. Schematic of sense_mirror, control_amp, tia_amp, bias; runs in x"] \
        [records::netlists "Not a sign-off. Configured netlists; runs in build/signoff/x"] \
        [records::netlists "garbled"]
} -result {{sense_mirror and tia_amp from their extracted layouts, control_amp and bias from their schematics} {every block from its schematic} {every block from its extracted layout} {the netlists that the configuration names, which signoff did not list}}

# Simulation output

test points-known {three rows of a block's output} -body {
    fit::points a2 [read_text tests/cases/model_points.log] a2_point 3 3
} -result {{6.06e-8 0.306061 0.3} {6.06e-7 0.36061 0.3} {4.895e-6 0.7895 0.3}}

test points-not-a-number {a nan in the output fails} -body {
    failure {fit::points a2 [read_text tests/cases/model_points_garbled.log] a2_point 3 3}
} -result {a2: a2_point value is not a number: 'nan'}

test points-split-line {a line with a value missing fails} -body {
    failure {fit::points a2 [read_text tests/cases/model_points_split.log] a2_point 3 3}
} -result {a2: garbled line 'a2_point 6.06E-07 0.36061'}

test points-short {a run that stopped early fails} -body {
    failure {fit::points a2 [read_text tests/cases/model_points_short.log] a2_point 3 3}
} -result {a2: 2 lines of a2_point, 3 expected}

test points-none {output with no rows at all fails} -body {
    failure {fit::points mirror "" mirror_point 2 15}
} -result {mirror: 0 lines of mirror_point, 15 expected}

test run-error {an ngspice error fails the run, whatever it printed after} -body {
    failure {fit::check_run mirror [read_text tests/cases/model_run_error.log]}
} -result {mirror: Error on line 3 or its substitute:}

test run-transient-op {an operating point found by a transient fails the run} -body {
    failure {fit::check_run a1 [read_text tests/cases/model_run_transient_op.log]}
} -result {a1: Note: Transient op started}

test run-clean {a clean run passes} -body {
    fit::check_run a2 [read_text tests/cases/model_points.log]
} -result {}

# Spectrum

# Samples of amplitude times a sine at bin of a 1024-point segment, plus 0.7
proc sine_samples {count rate amplitude bin} {
    global pi
    set frequency [expr {double($bin) * $rate / 1024}]
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        lappend samples [expr {0.7 + $amplitude * sin(2 * $pi * $frequency * $i / $rate)}]
    }
    return $samples
}

test spectrum-sine {a 2 V sine in the band reads 1.414 V rms, its offset nothing} -body {
    lassign [spectrum::welch [sine_samples 4096 2000.0 2.0 100] 2000.0 1024] frequencies densities segments
    list $segments [relative [spectrum::band_rms $frequencies $densities 0.1 1000] [expr {2 / sqrt(2)}] 1e-6]
} -result {7 ok}

test spectrum-outside-band {a sine above the band is left out} -body {
    set inside [sine_samples 4096 2000.0 1.0 100]
    set outside [sine_samples 4096 2000.0 3.0 400]
    set samples [lmap a $inside b $outside {expr {$a + $b}}]
    lassign [spectrum::welch $samples 2000.0 1024] frequencies densities
    list [relative [spectrum::band_rms $frequencies $densities 0.1 500] [expr {1 / sqrt(2)}] 1e-6] \
        [relative [spectrum::band_rms $frequencies $densities 0.1 1000] [expr {sqrt(5)}] 1e-6]
} -result {ok ok}

test spectrum-white {white noise of 1 rms integrates to about 1 over the whole band} -body {
    # seeded Box-Muller draws
    expr {srand(7)}
    set samples {}
    for {set i 0} {$i < 32768} {incr i} {
        lappend samples [expr {sqrt(-2 * log(1 - rand())) * cos(2 * $pi * rand())}]
    }
    lassign [spectrum::welch $samples 2000.0 1024] frequencies densities
    relative [spectrum::band_rms $frequencies $densities 0 1000] 1.0 0.03
} -result ok

test spectrum-short-record {fewer samples than one segment fail} -body {
    failure {spectrum::welch [sine_samples 1000 2000.0 1.0 10] 2000.0 1024}
} -result {1000 samples, fewer than one segment of 1024}

test spectrum-segment-length {a segment length that is not a power of two fails} -body {
    failure {spectrum::welch [sine_samples 2000 2000.0 1.0 10] 2000.0 1000}
} -result {segment length 1000 is not a power of two}

test spectrum-empty-band {a band with no bin fails} -body {
    lassign [spectrum::welch [sine_samples 2048 2000.0 1.0 10] 2000.0 1024] frequencies densities
    failure {spectrum::band_rms $frequencies $densities 0.1 0.2}
} -result {spectrum: no bin between 0.1 and 0.2 Hz}

# Verilator model

set known_parameters [dict create \
    COPY_GAIN 0.99 COPY_OFFSET_A 2e-9 TRANSIMPEDANCE_OHM 100e3 A2_OFFSET_V -1e-3 \
    TRANSIMPEDANCE_NARROW_OHM 399e3 A2_OFFSET_NARROW_V 0.8e-3 \
    POTENTIAL_OFFSET_V 3e-3 POTENTIAL_SLOPE_OHM -200]

test model-lint {the model and its testbench pass Verilator's full lint} -body {
    catch {exec verilator --lint-only -Wall --top-module nantrode_tb {*}$verilate::sources 2>@1} output
} -result 0

test model-known {out, copy and potential error of the model at three currents} -body {
    set binary [verilate::build $scratch/known $known_parameters]
    verilate::run $binary {1e-7 1e-6 4e-6} $scratch/known.out
    lmap row [verilate::read_output $scratch/known.out 3] {
        lassign $row sensor copy out potential
        list [near $copy [expr {0.99 * $sensor + 2e-9}] 1e-18] \
            [near $out [expr {0.3 - 1e-3 + 100e3 * (0.99 * $sensor + 2e-9)}] 1e-12] \
            [near $potential [expr {3e-3 - 200 * $sensor}] 1e-12]
    }
} -result {{ok ok ok} {ok ok ok} {ok ok ok}}

test model-narrow {out in the narrow range at two currents, copy and potential error as in the wide one} -body {
    set binary $scratch/known/obj/Vnantrode_tb
    verilate::run $binary {1e-7 1e-6} $scratch/narrow.out 1 narrow
    lmap row [verilate::read_output $scratch/narrow.out 2] {
        lassign $row sensor copy out potential
        list [near $copy [expr {0.99 * $sensor + 2e-9}] 1e-18] \
            [near $out [expr {0.3 + 0.8e-3 + 399e3 * (0.99 * $sensor + 2e-9)}] 1e-12] \
            [near $potential [expr {3e-3 - 200 * $sensor}] 1e-12]
    }
} -result {{ok ok ok} {ok ok ok}}

test model-range-garbled {the testbench stops on a range that is neither 0 nor 1} -body {
    set binary $scratch/known/obj/Vnantrode_tb
    write_file $scratch/range.in "1e-6\n"
    list [catch {exec $binary +input=$scratch/range.in +output=$scratch/range.out +high_gain=narrow 2>@1} output] \
        [string match "*+high_gain must be 0 or 1, not narrow*" $output] \
        [failure {verilate::run $binary {1e-6} $scratch/range.out 1 medium}]
} -result {1 1 {model range 'medium' is neither wide nor narrow}}

test model-garbled-input {the testbench stops on an input line that is not a number} -body {
    set binary $scratch/known/obj/Vnantrode_tb
    list [catch {exec $binary +input=tests/cases/model_garbled_input.txt +output=$scratch/garbled.out 2>@1}] \
        [llength [read_lines $scratch/garbled.out]]
} -result {1 1}

test model-missing-input {the testbench stops without its input} -body {
    set binary $scratch/known/obj/Vnantrode_tb
    catch {exec $binary +input=$scratch/no_such_file +output=$scratch/missing.out 2>@1}
} -result 1

test model-short-output {fewer samples than asked for fail} -body {
    failure {verilate::read_output $scratch/known.out 4}
} -result {model output: 3 samples, 4 expected}

test model-noise {seeded noise: rms and mean of the copy, and the same draw twice} -body {
    set parameters [dict merge $known_parameters {NOISE_ON 1 NOISE_A_RMS 1e-9 NOISE_SEED 12345}]
    set binary [verilate::build $scratch/noise $parameters]
    verilate::run $binary {2e-6} $scratch/noise_first.out 20000
    verilate::run $binary {2e-6} $scratch/noise_second.out 20000
    set copies [lmap row [verilate::read_output $scratch/noise_first.out 20000] {lindex $row 1}]
    set mean [expr {[tcl::mathop::+ {*}$copies] / 20000}]
    set square 0.0
    foreach copy $copies {set square [expr {$square + ($copy - $mean) ** 2}]}
    set rms [expr {sqrt($square / 19999)}]
    list [relative $rms 0.99e-9 0.03] [near $mean [expr {0.99 * 2e-6 + 2e-9}] 3e-11] \
        [expr {[read_text $scratch/noise_first.out] eq [read_text $scratch/noise_second.out]}]
} -result {ok ok 1}

# Bench

test bench-no-environment {the model bench fails outside signoff} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    set status [catch {exec tclsh benches/model.tcl 2>@1} output]
    array set env $saved
    list $status [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test bench-missing-header {the model bench fails when its first simulation cannot load the kit} -body {
    set run $scratch/bench_run
    file mkdir $run
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_HEADER $run/missing_header.spice SIGNOFF_NETLIST $run/missing_cells.spice \
        SIGNOFF_DIR [file normalize $run] SIGNOFF_CORNER typical]
    set status [catch {exec tclsh benches/model.tcl 2>@1} output]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    array set env $saved
    list $status [string match "model: mirror:*" $output] [string match "*transfer_error_pct_fs*" $output]
} -result {1 1 0}

tcltest::cleanupTests
