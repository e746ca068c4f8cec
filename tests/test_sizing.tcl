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
} -match glob -result {1 {size.tcl: sense_mirror xm1: table build/test_sizing/empty/typical/sg13_lv_nmos.tsv not found*}}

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

# Last fields of the line size.tcl prints for a device: W, written W, ID/W,
# gm/ID, VGS, VT, Vdsat and Cgg
proc size_fields {output name} {
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 1] eq $name} {return [lrange $fields end-7 end]}
    }
    return "no line for $name in: $output"
}

proc size_run {choices {dir lut_stack}} {
    global scratch
    write_file $scratch/choices.tcl $choices
    return [run sizing/size.tcl --lut $scratch/$dir $scratch/choices.tcl]
}

test size-width {width, VGS and Cgg from a JD choice} -body {
    file mkdir $scratch/lut_size/typical
    file copy -force tests/cases/synthetic.tsv $scratch/lut_size/typical/sg13_lv_nmos.tsv
    lassign [size_run "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -vds 0.2 -block test\n" lut_size] status output
    set fields [size_fields $output MX]
    list $status [lindex $fields 0] [lindex $fields 4] [lindex $fields 7]
} -result {0 20.000 173 23.5}

test size-bad-choice {choice with both -jd and -gmid} -body {
    write_file $scratch/both.tcl "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -gmid 20 -vds 0.2 -block test\n"
    run sizing/size.tcl --lut $scratch/lut_size $scratch/both.tcl
} -result {1 {size.tcl: build/test_sizing/both.tcl: device MX: give exactly one of -gmid, -jd, -vgs, -vdsat, -area, -w, -of
child process exited abnormally}}

test size-no-block {choice without its block} -body {
    size_run "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -vds 0.2\n" lut_size
} -match glob -result {1 {size.tcl: build/test_sizing/choices.tcl: device MX: -block missing*}}

test size-garbled-value {choice with a value that is not a number} -body {
    size_run "device MX nmos -l 1 -i 2e-9 -jd 1e-1O -vds 0.2 -block test\n" lut_size
} -match glob -result {1 {size.tcl: build/test_sizing/choices.tcl: device MX: -jd '1e-1O' is not a positive number*}}

test size-ratio-alone {-ratio without -of} -body {
    size_run "device MX nmos -l 1 -i 2e-9 -jd 1e-10 -ratio 2 -vds 0.2 -block test\n" lut_size
} -match glob -result {1 {*device MX: -of and -ratio go together*}}

# Stack lookup on a synthetic single device and stack, both at L = 2 um

file mkdir $scratch/lut_stack/typical
file copy -force tests/cases/sizing_stack.tsv $scratch/lut_stack/typical/sg13_lv_nmos.tsv
file copy -force tests/cases/sizing_stack.tsv $scratch/lut_stack/typical/sg13_lv_pmos.tsv
set stack_table [lut::load tests/cases/sizing_stack.tsv]

proc stack_jd {vgs} {return [expr {1e-9 / 3 * exp(25 * $vgs - 20 * $vgs ** 2)}]}
proc single_jd {vgs} {return [expr {1e-9 * exp(30 * $vgs - 20 * $vgs ** 2)}]}

test lookup-stack {a stack is found by its segment count, apart from the single device} -body {
    list [near [dict get [lut::at_gmid $stack_table 2 0.2 17 3] VGS] 0.2 1e-9] \
        [near [dict get [lut::at_gmid $stack_table 2 0.2 17] VGS] 0.325 1e-9] \
        [relative [dict get [lut::at_vgs $stack_table 2 0.2 0.2 3] ID/W] [stack_jd 0.2] 1e-5] \
        [near [dict get [lut::at_jd $stack_table 2 0.2 [stack_jd 0.3] 3] Vdsat] 0.25 1e-6]
} -result {ok ok ok ok}

test lookup-stack-between {a stack's VGS between grid points} -body {
    near [dict get [lut::at_jd $stack_table 2 0.2 [stack_jd 0.225] 3] VGS] 0.225 0.001
} -result ok

test lookup-vdsat {VGS at a Vdsat, single device and stack} -body {
    list [near [dict get [lut::at_vdsat $stack_table 2 0.2 0.25 3] VGS] 0.3 1e-9] \
        [near [dict get [lut::at_vdsat $stack_table 2 0.2 0.25] VGS] 0.5 1e-9]
} -result {ok ok}

test lookup-stack-missing {a stack shape that is not in the table} -body {
    lut::at_jd $stack_table 2 0.2 1e-8 4
} -returnCodes error -result {tests/cases/sizing_stack.tsv: no curve for a stack of 4 x 2 um at VDS = 0.2 V (stored stacks: 3 x 2, stored VDS: 0.2)}

test lookup-stack-as-long-device {a stack is not found as one device of its total length} -body {
    lut::at_jd $stack_table 6 0.2 1e-8
} -returnCodes error -match glob -result {*no curve at L = 6 um, VDS = 0.2 V (stored L: 2, stored VDS: 0.2)}

test lookup-no-stacks {a table without the N column holds no stacks} -body {
    lut::at_jd $synthetic 1 0.2 1e-10 3
} -returnCodes error -match glob -result {*no curve for a stack of 3 x 1 um*stored stacks: none*}

test load-bad-segments {N that is not a segment count} -body {
    set lines [read_lines tests/cases/sizing_stack.tsv]
    lset lines 5 [regsub {^1\t} [lindex $lines 5] "0\t"]
    write_file $scratch/zero_segments.tsv [join $lines \n]
    lut::load $scratch/zero_segments.tsv
} -returnCodes error -result {build/test_sizing/zero_segments.tsv line 6: N '0' is not a segment count}

# Stack points from a sweep with known answers

# Three segments, ID = 1e-8 exp(VGS / 0.04) so gm/ID is 25, inner nodes at
# 0.2 and 0.5 of VGS, the twin's current 1 % higher at a 10 mV step.
proc stack_sweep {} {
    set vgs {}
    for {set step 0} {$step <= 10} {incr step} {lappend vgs [expr {$step * 0.05}]}
    set count [llength $vgs]
    set id [lmap v $vgs {expr {1e-8 * exp($v / 0.04)}}]
    return [dict create vgs $vgs vds 0.3 step 0.01 id $id \
        id_step [lmap value $id {expr {$value * 1.01}}] \
        vds_top [lrepeat $count 0.12] vdss_top [lrepeat $count 0.1] vth [lrepeat $count 0.35] \
        cgg [list [lrepeat $count 10e-15] [lrepeat $count 20e-15] [lrepeat $count 30e-15]] \
        cgs [list [lrepeat $count 6e-15] [lrepeat $count 8e-15] [lrepeat $count 9e-15]] \
        cgd [list [lrepeat $count 1e-15] [lrepeat $count 2e-15] [lrepeat $count 4e-15]] \
        nodes [list [lmap v $vgs {expr {0.2 * $v}}] [lmap v $vgs {expr {0.5 * $v}}]]]
}

# Cgg: 60 fF less cgd1 0.2 + cgs2 0.2 + cgd2 0.5 + cgs3 0.5, 0.2 + 1.6 + 1 + 4.5 fF
test stack-points {gm/ID, gds/ID, VT, Vdsat and Cgg of a stack} -body {
    set points [lut::stack_points [stack_sweep]]
    lassign [lindex $points 4] vgs id gmid gdsid vt vdsat cgg
    list [llength $points] [near $vgs 0.2 1e-12] [relative $id [expr {1e-8 * exp(5)}] 1e-12] \
        [relative $gmid 25 1e-9] [relative $gdsid 1 1e-9] [near $vt 0.35 1e-12] \
        [near $vdsat 0.28 1e-12] [relative $cgg 52.7e-15 1e-9] \
        [relative [lindex $points 0 2] 25 1e-9] [relative [lindex $points end 6] 52.7e-15 1e-9]
} -result {11 ok ok ok ok ok ok ok ok ok}

test stack-points-pmos {a sweep to negative gate voltages gives the same points} -body {
    set sweep [stack_sweep]
    dict set sweep vgs [lmap v [dict get $sweep vgs] {expr {-$v}}]
    dict set sweep id [lmap value [dict get $sweep id] {expr {-$value}}]
    dict set sweep id_step [lmap value [dict get $sweep id_step] {expr {-$value}}]
    dict set sweep nodes [lmap node [dict get $sweep nodes] {lmap v $node {expr {-$v}}}]
    lassign [lindex [lut::stack_points $sweep] 4] vgs id gmid gdsid vt vdsat cgg
    list [near $vgs 0.2 1e-12] [relative $gmid 25 1e-9] [relative $gdsid 1 1e-9] [relative $cgg 52.7e-15 1e-9]
} -result {ok ok ok ok}

# ln ID = 30 VGS - 20 VGS^2, which central differences follow exactly; the
# one-sided end at VGS = 0 reads 30 - 20 x 0.05
test stack-points-curved {gm/ID of a curved current by the sweep's derivative} -body {
    set sweep [stack_sweep]
    dict set sweep id [lmap v [dict get $sweep vgs] {expr {1e-8 * exp(30 * $v - 20 * $v ** 2)}}]
    dict set sweep id_step [dict get $sweep id]
    set points [lut::stack_points $sweep]
    list [near [lindex $points 4 2] 22 1e-9] [near [lindex $points 0 2] 29 1e-9]
} -result {ok ok}

test stack-points-missing {a sweep without its inner nodes} -body {
    lut::stack_points [dict remove [stack_sweep] nodes]
} -returnCodes error -result {stack sweep without nodes}

test stack-points-short {a vector shorter than the sweep} -body {
    set sweep [stack_sweep]
    dict set sweep vdss_top [lrange [dict get $sweep vdss_top] 1 end]
    lut::stack_points $sweep
} -returnCodes error -result {stack sweep: vdss_top holds 10 points, vgs 11}

test stack-points-node-count {inner nodes that do not fit the segments} -body {
    set sweep [stack_sweep]
    dict set sweep nodes [lrange [dict get $sweep nodes] 0 0]
    lut::stack_points $sweep
} -returnCodes error -result {stack sweep: 1 inner nodes for 3 segments}

test stack-points-zero-current {a point without drain current} -body {
    set sweep [stack_sweep]
    dict set sweep id [lreplace [dict get $sweep id] 3 3 0]
    lut::stack_points $sweep
} -returnCodes error -result {stack sweep: zero drain current}

# Every basis of size.tcl on the synthetic stack

test size-stack-gmid {gm/ID on a stack and on the single device} -body {
    lassign [size_run "device MS nmos -block test -l 2 -stack 3 -i 1e-9 -vds 0.2 -gmid 17
device M1 nmos -block test -l 2 -i 1e-9 -vds 0.2 -gmid 22\n"] status output
    list $status [near [lindex [size_fields $output MS] 0] [expr {1e-9 / [stack_jd 0.2]}] 0.0005] \
        [lindex [size_fields $output MS] 4] [lindex [size_fields $output MS] 5] \
        [near [lindex [size_fields $output M1] 0] [expr {1e-9 / [single_jd 0.2]}] 0.0005]
} -result {0 ok 200 350 ok}

test size-stack-bases {JD, VGS, Vdsat, area and W on a stack} -body {
    lassign [size_run "device MJ nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -jd [stack_jd 0.3]
device MG nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -vgs 0.3
device MD nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -vdsat 0.25
device MA nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -area 6
device MW nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -w 2.5\n"] status output
    set width [expr {1e-7 / [stack_jd 0.3]}]
    list $status [format %.3f $width] [lindex [size_fields $output MJ] 0] [lindex [size_fields $output MG] 0] \
        [lindex [size_fields $output MD] 0] [lindex [size_fields $output MA] 0] \
        [lindex [size_fields $output MW] 0] \
        [relative [lindex [size_fields $output MG] 7] [expr {3.9e-15 * $width * 1e15}] 0.01]
} -result {0 1.004 1.004 1.004 1.004 1.000 2.500 ok}

test size-ratio {W/L ratio from a single device to a stack three times longer} -body {
    lassign [size_run "device MR nmos -block test -l 2 -i 1e-7 -vds 0.2 -w 4
device MS nmos -block test -l 2 -stack 3 -i 1e-7 -vds 0.2 -of MR -ratio 0.5
device MT nmos -block other -l 2 -i 1e-7 -vds 0.2 -of test/MS -ratio 2\n"] status output
    list $status [lindex [size_fields $output MS] 0] [lindex [size_fields $output MT] 0]
} -result {0 6.000 4.000}

test size-stack-missing {a choice on a stack shape the tables lack} -body {
    size_run "device MS nmos -block test -l 2 -stack 4 -i 1e-9 -vds 0.2 -jd 1e-8\n"
} -match glob -result {1 {size.tcl: test MS: *no curve for a stack of 4 x 2 um at VDS = 0.2 V (stored stacks: 3 x 2*}}

test size-ratio-later {-of a device chosen below it} -body {
    size_run "device MS nmos -block test -l 2 -i 1e-9 -vds 0.2 -of MR -ratio 1
device MR nmos -block test -l 2 -i 1e-9 -vds 0.2 -w 4\n"
} -match glob -result {1 {size.tcl: test MS: device MS: -of MR is not a device chosen above it*}}

test size-ratio-type {-of a device of the other type} -body {
    size_run "device MR pmos -block test -l 2 -i 1e-7 -vds 0.2 -w 4
device MS nmos -block test -l 2 -i 1e-7 -vds 0.2 -of MR -ratio 1\n"
} -match glob -result {1 {size.tcl: test MS: device MS: -of MR is pmos, MS is nmos*}}

test size-twice {one device chosen twice} -body {
    size_run "device MR nmos -block test -l 2 -i 1e-9 -vds 0.2 -w 4
device MR nmos -block test -l 2 -i 1e-9 -vds 0.2 -w 5\n"
} -match glob -result {1 {*device MR: test/MR is chosen twice*}}

test size-dummy {a dummy takes its written width and no table point} -body {
    lassign [size_run "dummy MD nmos -block test -l 2 -w 3\n" lut_stack] status output
    list $status {*}[lrange [size_fields $output MD] 0 2]
} -result {0 3.000 - -}

test size-empty {a choices file without devices} -body {
    size_run "# nothing\n"
} -match glob -result {1 {size.tcl: build/test_sizing/choices.tcl: no device choices*}}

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

# Tables for one set of thresholds, keyed by corner,type,L, with M1 as a
# stack of three 8.66 um segments (stack), an EKV device of their total length
proc write_ekv_tables {dir thresholds} {
    global slope
    foreach corner {fast_hot slow_cold} {
        foreach {type curves} {nmos {{3 8.66 0.12} {1 0.5 0.2} {1 0.5 0.6}} pmos {{1 0.5 0.2}}} {
            set nut [dict get $slope $corner,$type]
            set lines [list [join [concat N $lut::columns] \t]]
            foreach curve $curves {
                lassign $curve segments length vds
                set key [expr {$segments > 1 ? "stack" : $length}]
                set vt [dict get $thresholds $corner,$type,$key]
                for {set step 0} {$step <= 132} {incr step} {
                    set row [ekv_row [expr {$step * 0.01}] $vt $nut [expr {$segments * $length}] $vds]
                    lappend lines "$segments\t[lreplace $row 0 0 $length]"
                }
            }
            write_file [lut::table_path $dir $corner sg13_lv_$type] [join $lines \n]
        }
    }
}

# M1's width as the drive check sets it
set channel [open sizing/drive_check.tcl]
regexp {set m1 \{segments 3 length 8.66 width (\S+) vds 0.12\}} [read $channel] -> m1_width
close $channel

# Margins the drive check should print, in volts
proc ekv_margins {thresholds} {
    global slope m1_width
    set nut [dict get $slope fast_hot,nmos]
    set gate [ekv_vgs_at_jd [expr {60.6e-9 / $m1_width}] [dict get $thresholds fast_hot,nmos,stack] $nut 25.98]
    set vt [dict get $thresholds fast_hot,nmos,0.5]
    set vdsat [ekv_vdsat [ekv_vgs_at_gmid 20 $vt $nut] $vt $nut]
    set direct [expr {$gate - 2 * $vdsat - 0.030}]

    set nut [dict get $slope slow_cold,nmos]
    set gate [ekv_vgs_at_jd [expr {4.895e-6 / $m1_width}] [dict get $thresholds slow_cold,nmos,stack] $nut 25.98]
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
    fast_hot,nmos,stack 0.50 fast_hot,nmos,0.5 0.40 fast_hot,pmos,0.5 0.40
    slow_cold,nmos,stack 0.55 slow_cold,nmos,0.5 0.45 slow_cold,pmos,0.5 0.45
}
set low_gate {
    fast_hot,nmos,stack 0.20 fast_hot,nmos,0.5 0.40 fast_hot,pmos,0.5 0.40
    slow_cold,nmos,stack 0.20 slow_cold,nmos,0.5 0.30 slow_cold,pmos,0.5 0.45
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
    set expected [expr {[ekv_current 0 0.20 [dict get $slope fast_hot,nmos] 25.98] * $m1_width * 1e9}]
    relative $leakage $expected 0.01
} -result ok

test drive-missing-corner {drive check without the slow_cold tables} -body {
    file mkdir $scratch/fast_only
    file copy -force $scratch/low_gate/fast_hot $scratch/fast_only
    lindex [run sizing/drive_check.tcl --lut $scratch/fast_only] 1
} -match glob -result {drive_check.tcl: table build/test_sizing/fast_only/slow_cold/sg13_lv_nmos.tsv not found*}

tcltest::cleanupTests
