# Lookup library, sizing and drive check against synthetic tables

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/lut_lib.tcl
set scratch build/test_sizing
file delete -force $scratch
file mkdir $scratch
set synthetic [lut::load tests/cases/synthetic.tsv]
source tests/common.tcl

# Exit code and merged output of a project script
proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Interpolation

test lookup-exponential-vgs {VGS at ID/W on an exponential curve} -body {
    set point [lut::at_jd $synthetic 1 0.2 1e-10]
    near [dict get $point VGS] [expr {0.0375 * log(100)}] 1e-5
} -result ok

test lookup-exponential-gmid {gm/ID on an exponential curve} -body {
    relative [dict get [lut::at_jd $synthetic 1 0.2 1e-10] gm/ID] [expr {1 / 0.0375}] 1e-4
} -result ok

test lookup-exponential-linear-columns {Vdsat and Cgg/W follow VGS} -body {
    set point [lut::at_jd $synthetic 1 0.2 1e-10]
    set vgs [expr {0.0375 * log(100)}]
    list [near [dict get $point Vdsat] [expr {0.1 + 0.5 * $vgs}] 1e-5] \
        [relative [dict get $point Cgg/W] [expr {1e-15 * (1 + $vgs)}] 1e-4]
} -result {ok ok}

test lookup-vgs-roundtrip {ID/W at a VGS between grid points} -body {
    relative [dict get [lut::at_vgs $synthetic 1 0.2 [expr {0.0375 * log(100)}]] ID/W] 1e-10 1e-4
} -result ok

test lookup-gmid {ID/W and VGS for a gm/ID between grid points} -body {
    set point [lut::at_gmid $synthetic 2 0.2 17]
    list [near [dict get $point VGS] 0.325 1e-6] \
        [relative [dict get $point ID/W] [expr {1e-9 * exp(30 * 0.325 - 20 * 0.325**2)}] 0.02] \
        [near [dict get $point Vdsat] [expr {0.05 + 0.4 * 0.325}] 1e-6]
} -result {ok ok ok}

test lookup-curve-choice {each stored L gives its own curve} -body {
    list [near [dict get [lut::at_gmid $synthetic 2 0.2 20] VGS] 0.25 1e-9] \
        [near [dict get [lut::at_jd $synthetic 2 0.2 1e-9] VGS] 0 1e-9] \
        [near [dict get [lut::at_jd $synthetic 1 0.2 1e-9] VGS] [expr {0.0375 * log(1000)}] 1e-5]
} -result {ok ok ok}

test lookup-turnover {gm/ID crossing on the strong inversion side} -body {
    near [dict get [lut::at_gmid $synthetic 1 0.4 22] VGS] 0.33 1e-9
} -result ok

test lookup-turnover-reversed {same crossing with rows in falling VGS order} -body {
    set lines [read_lines tests/cases/synthetic.tsv]
    write_file $scratch/reversed.tsv [join [concat [lrange $lines 0 1] [lreverse [lrange $lines 2 end]]] \n]
    near [dict get [lut::at_gmid [lut::load $scratch/reversed.tsv] 1 0.4 22] VGS] 0.33 1e-9
} -result ok

test lookup-length-not-stored {an L that is not in the table} -body {
    lut::at_jd $synthetic 3 0.2 1e-10
} -returnCodes error -match glob -result {*no curve at L = 3 um, VDS = 0.2 V*stored L: 1 2, stored VDS: 0.2 0.4*}

test lookup-out-of-range {an ID/W beyond the curve} -body {
    lut::at_jd $synthetic 1 0.2 1e-6
} -returnCodes error -match glob -result {ID/W = 1e-6 is outside the table*}

# Bad tables and kits

test load-missing {missing table} -body {
    lut::load $scratch/none.tsv
} -returnCodes error -match glob -result {table build/test_sizing/none.tsv not found*}

test load-not-a-number {non-numeric field} -body {
    set lines [read_lines tests/cases/synthetic.tsv]
    lset lines 4 [string map {0.1500 0.15x} [lindex $lines 4]]
    write_file $scratch/garbled.tsv [join $lines \n]
    lut::load $scratch/garbled.tsv
} -returnCodes error -result {build/test_sizing/garbled.tsv line 5: Vdsat '0.15x' is not a number}

test load-missing-column {header without Vdsat} -body {
    set lines [read_lines tests/cases/synthetic.tsv]
    write_file $scratch/no_vdsat.tsv [join [lmap line $lines {
        join [lreplace [split $line \t] 5 5] \t
    }] \n]
    lut::load $scratch/no_vdsat.tsv
} -returnCodes error -result {build/test_sizing/no_vdsat.tsv: column Vdsat missing from the header line}

test load-short-line {row with a field missing} -body {
    write_file $scratch/short.tsv "L\tVDS\tVGS\tID/W\tgm/ID\tgds/ID\tVT\tVdsat\tCgg/W\n1\t0.2\t0\t1e-12\t26\t0.5\t0.3\t0.1\n"
    lut::load $scratch/short.tsv
} -returnCodes error -result {build/test_sizing/short.tsv line 2: 8 fields, the header has 9}

test kit-unknown {wrong kit name} -body {
    lut::kit nokit
} -returnCodes error -result {unknown kit 'nokit' (known kits: ihp-sg13g2)}

test size-unknown-kit {size.tcl with a wrong kit} -body {
    run sizing/size.tcl --kit nokit --lut $scratch sizing/choices.tcl
} -match glob -result {1 {size.tcl: unknown kit 'nokit'*}}

test size-missing-table {size.tcl without tables} -body {
    run sizing/size.tcl --lut $scratch/empty sizing/choices.tcl
} -match glob -result {1 {size.tcl: table build/test_sizing/empty/typical/sg13_lv_nmos.tsv not found*}}

test lut-unknown-kit {lut.tcl stops before writing anything} -body {
    set result [run sizing/lut.tcl --kit nokit --out $scratch/lut_nokit]
    list {*}$result [file exists $scratch/lut_nokit]
} -match glob -result {1 {lut.tcl: unknown kit 'nokit'*} 0}

test lut-no-pdk-root {lut.tcl without PDK_ROOT} -body {
    set saved [array get env PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
    set result [run sizing/lut.tcl --out $scratch/lut_no_root]
    array set env $saved
    list {*}$result [file exists $scratch/lut_no_root]
} -match glob -result {1 {lut.tcl: PDK_ROOT is not set*} 0}

test lut-no-models {lut.tcl with an empty kit folder} -body {
    file mkdir $scratch/pdk/ihp-sg13g2
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $scratch/pdk
    set result [run sizing/lut.tcl --out $scratch/lut_no_models]
    array unset env PDK_ROOT
    array set env $saved
    list {*}$result [file exists $scratch/lut_no_models]
} -match glob -result {1 {lut.tcl: kit file *cornerMOSlv.lib not found*} 0}

# Sizing

test size-width {width, VGS and Cgg from a JD choice} -body {
    file mkdir $scratch/lut_size/typical
    file copy -force tests/cases/synthetic.tsv $scratch/lut_size/typical/sg13_lv_nmos.tsv
    write_file $scratch/choices.tcl "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -vds 0.2 -block test\n"
    lassign [run sizing/size.tcl --lut $scratch/lut_size $scratch/choices.tcl] status output
    set fields [regexp -all -inline {\S+} [lindex [split $output \n] end]]
    list $status {*}[lrange $fields 0 1] [lindex $fields 10] [lindex $fields 11] [lindex $fields 14]
} -result {0 test MX 20.00 173 23.5}

test size-bad-choice {choice with both -jd and -gmid} -body {
    write_file $scratch/both.tcl "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -gmid 20 -vds 0.2\n"
    run sizing/size.tcl --lut $scratch/lut_size $scratch/both.tcl
} -result {1 {size.tcl: build/test_sizing/both.tcl: device MX: give exactly one of -jd and -gmid
child process exited abnormally}}

# Drive check on an EKV-style synthetic device

# Slope factor times UT for each corner and device type
set slope {fast_hot,nmos 0.042 fast_hot,pmos 0.046 slow_cold,nmos 0.036 slow_cold,pmos 0.040}

proc ekv_current {vgs vt nut length} {
    set f [expr {log(1 + exp(($vgs - $vt) / (2 * $nut)))}]
    return [expr {2e-6 / $length * $f ** 2}]
}

proc ekv_row {vgs vt nut length vds} {
    set x [expr {($vgs - $vt) / (2 * $nut)}]
    set f [expr {log(1 + exp($x))}]
    set gmid [expr {1 / (1 + exp(-$x)) / ($nut * $f)}]
    return [format "%g\t%g\t%.3f\t%.6e\t%.6g\t0.5\t%g\t%.6g\t1e-15" $length $vds $vgs \
        [ekv_current $vgs $vt $nut $length] $gmid $vt [expr {0.1 + 2 * $nut * $f}]]
}

# VGS at a gm/ID by bisection, which falls with VGS
proc ekv_vgs_at_gmid {gmid vt nut} {
    set low [expr {$vt - 1}]
    set high [expr {$vt + 1}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set x [expr {($middle - $vt) / (2 * $nut)}]
        set value [expr {1 / (1 + exp(-$x)) / ($nut * log(1 + exp($x)))}]
        if {$value > $gmid} {set low $middle} else {set high $middle}
    }
    return $middle
}

proc ekv_vgs_at_jd {jd vt nut length} {
    set f [expr {sqrt($jd * $length / 2e-6)}]
    return [expr {$vt + 2 * $nut * log(exp($f) - 1)}]
}

proc ekv_vdsat {vgs vt nut} {
    return [expr {0.1 + 2 * $nut * log(1 + exp(($vgs - $vt) / (2 * $nut)))}]
}

# Tables for one set of thresholds, keyed by corner,type,L
proc write_ekv_tables {dir thresholds} {
    global slope
    foreach corner {fast_hot slow_cold} {
        foreach {type curves} {nmos {{26 0.12} {0.5 0.2} {0.5 0.6}} pmos {{0.5 0.2}}} {
            set nut [dict get $slope $corner,$type]
            set lines [list [join $lut::columns \t]]
            foreach curve $curves {
                lassign $curve length vds
                set vt [dict get $thresholds $corner,$type,$length]
                for {set step 0} {$step <= 132} {incr step} {
                    lappend lines [ekv_row [expr {$step * 0.01}] $vt $nut $length $vds]
                }
            }
            write_file [lut::table_path $dir $corner sg13_lv_$type] [join $lines \n]
        }
    }
}

# M1's width as the drive check sets it
set channel [open sizing/drive_check.tcl]
regexp {set m1 \{length 26 width (\S+) vds 0.12\}} [read $channel] -> m1_width
close $channel

# Margins the drive check should print, in volts
proc ekv_margins {thresholds} {
    global slope m1_width
    set nut [dict get $slope fast_hot,nmos]
    set gate [ekv_vgs_at_jd [expr {60.6e-9 / $m1_width}] [dict get $thresholds fast_hot,nmos,26] $nut 26]
    set vt [dict get $thresholds fast_hot,nmos,0.5]
    set vdsat [ekv_vdsat [ekv_vgs_at_gmid 20 $vt $nut] $vt $nut]
    set direct [expr {$gate - 2 * $vdsat - 0.030}]

    set nut [dict get $slope slow_cold,nmos]
    set gate [ekv_vgs_at_jd [expr {4.895e-6 / $m1_width}] [dict get $thresholds slow_cold,nmos,26] $nut 26]
    set follower [ekv_vgs_at_gmid 20 [dict get $thresholds slow_cold,nmos,0.5] $nut]
    set nut [dict get $slope slow_cold,pmos]
    set vt [dict get $thresholds slow_cold,pmos,0.5]
    set vdsat [ekv_vdsat [ekv_vgs_at_gmid 20 $vt $nut] $vt $nut]
    set top [expr {1.08 - 2 * $vdsat - 0.050}]
    return [list $direct [expr {$top - $gate - $follower}]]
}

proc drive_check_margins {dir} {
    lassign [run sizing/drive_check.tcl --lut $dir] status output
    if {$status} {return "drive_check.tcl failed: $output"}
    set margins {}
    foreach line [split $output \n] {
        if {[regexp {^\s*margin\s+(\S+) mV\s+(pass|fail)$} $line -> value verdict]} {
            lappend margins [expr {$value * 1e-3}] $verdict
        }
    }
    return $margins
}

proc compare_margins {name thresholds} {
    global scratch
    write_ekv_tables $scratch/$name $thresholds
    set printed [drive_check_margins $scratch/$name]
    if {[llength $printed] != 4} {return $printed}
    set result {}
    foreach expected [ekv_margins $thresholds] {value verdict} $printed {
        lappend result [near $value $expected 0.002] $verdict
    }
    return $result
}

set high_gate {
    fast_hot,nmos,26 0.50 fast_hot,nmos,0.5 0.40 fast_hot,pmos,0.5 0.40
    slow_cold,nmos,26 0.55 slow_cold,nmos,0.5 0.45 slow_cold,pmos,0.5 0.45
}
set low_gate {
    fast_hot,nmos,26 0.20 fast_hot,nmos,0.5 0.40 fast_hot,pmos,0.5 0.40
    slow_cold,nmos,26 0.20 slow_cold,nmos,0.5 0.30 slow_cold,pmos,0.5 0.45
}

test drive-margins-expected {the two threshold sets straddle both limits} -body {
    lmap margin [concat [ekv_margins $high_gate] [ekv_margins $low_gate]] {
        expr {abs($margin) > 0.02 ? ($margin > 0 ? "+" : "-") : "close"}
    }
} -result {+ - - +}

test drive-high-gate {direct drive passes, follower fails} -body {
    compare_margins high_gate $high_gate
} -result {ok pass ok fail}

test drive-low-gate {direct drive fails, follower passes} -body {
    compare_margins low_gate $low_gate
} -result {ok fail ok pass}

test drive-leakage {M1 current at VGS 0, fast_hot} -body {
    global m1_width
    lassign [run sizing/drive_check.tcl --lut $scratch/low_gate] status output
    regexp {VGS 0: ID (\S+) nA} $output -> leakage
    set expected [expr {[ekv_current 0 0.20 [dict get $slope fast_hot,nmos] 26] * $m1_width * 1e9}]
    relative $leakage $expected 0.01
} -result ok

test drive-missing-corner {drive check without the slow_cold tables} -body {
    file mkdir $scratch/fast_only
    file copy -force $scratch/low_gate/fast_hot $scratch/fast_only
    lindex [run sizing/drive_check.tcl --lut $scratch/fast_only] 1
} -match glob -result {drive_check.tcl: table build/test_sizing/fast_only/slow_cold/sg13_lv_nmos.tsv not found*}

tcltest::cleanupTests
