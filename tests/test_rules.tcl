# Own rule check (layout/rule_check.py) on small layouts with known answers

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl
set scratch build/test_rules
file delete -force $scratch
file mkdir $scratch

# KLayout's Python module: the interpreter that .ci/run chose, else the EDA
# Python that PYTHON_EXE names, else python3
set python python3
foreach name {KLAYOUT_PYTHON PYTHON_EXE} {
    if {[info exists env($name)] && $env($name) ne ""} {
        set python $env($name)
        break
    }
}
exec $python tests/cases/rule_layouts.py $scratch 2>@1

# Exit code, output and printed figures of one check
proc check {args} {
    global python
    set status 0
    if {[catch {exec $python layout/rule_check.py {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : "crashed: $output"}]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z]\w*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status output $output figures $figures]
}

proc case {name} {
    global scratch
    return [check $scratch/$name.gds]
}

proc value {result name} {
    set figures [dict get $result figures]
    if {![dict exists $figures $name]} {return "$name not printed"}
    return [dict get $figures $name]
}

proc status {result} {
    return [dict get $result status]
}

proc says {result text} {
    expr {[string first $text [dict get $result output]] >= 0 ? "ok" : "output lacks '$text'"}
}

# LU.b

test rules-clean {nothing broken: LU.b at 13 um, wide lines 0.3 um apart} -body {
    set result [case clean]
    list [status $result] [near [value $result lu_b_worst_um] 13 0.01] [value $result lu_b_violations] \
        [near [value $result m1_e_min_space_um] 0.3 0.0005] [near [value $result m2_e_min_space_um] 0.3 0.0005] \
        [value $result m1_e_violations] [value $result m2_e_violations] [says $result "rule_check: PASS"]
} -result {0 ok 0 ok ok 0 0 ok}

test rules-lu-far {far edge of the N+ 25 um from the tie} -body {
    set result [case lu_far]
    list [status $result] [near [value $result lu_b_worst_um] 25 0.01] [value $result lu_b_violations] \
        [near [value $result lu_b_worst_x_um] 27 0.05] [says $result "FAIL (LU.b)"]
} -result {1 ok 1 ok ok}

test rules-lu-worst-right {25 um to the right and 22 um to the left} -body {
    set result [case lu_two_right_far]
    list [status $result] [near [value $result lu_b_worst_um] 25 0.01] [value $result lu_b_violations] \
        [near [value $result lu_b_worst_x_um] 27 0.05]
} -result {1 ok 2 ok}

test rules-lu-worst-left {22 um to the right and 25 um to the left} -body {
    set result [case lu_two_left_far]
    list [status $result] [near [value $result lu_b_worst_um] 25 0.01] [value $result lu_b_violations] \
        [near [value $result lu_b_worst_x_um] -25 0.05]
} -result {1 ok 2 ok}

test rules-lu-ring {N+ in the middle of a tie ring, its centre 18 um from the ring} -body {
    set result [case lu_ring]
    list [status $result] [near [value $result lu_b_worst_um] 18 0.01] [value $result lu_b_violations]
} -result {0 ok 0}

test rules-lu-diagonal {far corner 15 um off the tie corner, along no axis} -body {
    set result [case lu_diagonal]
    list [status $result] [near [value $result lu_b_worst_um] 15 0.01] [value $result lu_b_violations]
} -result {0 ok 0}

test rules-lu-no-contact {p+ Activ without a contact is no tie} -body {
    set result [case lu_no_contact]
    list [status $result] [value $result lu_b_ties] [value $result lu_b_violations] [says $result "no substrate tie"]
} -result {1 0 1 ok}

test rules-lu-in-well {N+ and p+ inside an NWell are left out} -body {
    set result [case lu_in_well]
    list [status $result] [value $result lu_b_n_plus_areas] [value $result lu_b_ties] \
        [near [value $result lu_b_worst_um] 13 0.01]
} -result {0 1 1 ok}

# Wide-line spacing

test rules-m2-close {Metal2 lines 0.5 um wide over 5 um, 0.20 um apart} -body {
    set result [case m2_close]
    list [status $result] [near [value $result m2_e_min_space_um] 0.2 0.0005] [value $result m2_e_violations] \
        [value $result lu_b_violations] [says $result "FAIL (M2.e)"]
} -result {1 ok 1 0 ok}

test rules-m2-worst-first {gaps of 0.20 then 0.23 um} -body {
    set result [case m2_two_narrow_first]
    list [status $result] [near [value $result m2_e_min_space_um] 0.2 0.0005] [value $result m2_e_violations]
} -result {1 ok 2}

test rules-m2-worst-last {gaps of 0.23 then 0.20 um} -body {
    set result [case m2_two_narrow_last]
    list [status $result] [near [value $result m2_e_min_space_um] 0.2 0.0005] [value $result m2_e_violations]
} -result {1 ok 2}

test rules-m2-across {lines along x, 0.20 um apart in y} -body {
    set result [case m2_across]
    list [status $result] [near [value $result m2_e_min_space_um] 0.2 0.0005] [value $result m2_e_violations]
} -result {1 ok 1}

test rules-width-bound {0.39 um lines are not wide, 0.40 um lines are} -body {
    set on [case m2_width_on_bound]
    set past [case m2_width_past_bound]
    list [status $on] [value $on m2_e_wide_parts] [value $on m2_e_violations] \
        [status $past] [near [value $past m2_e_min_space_um] 0.22 0.0005] [value $past m2_e_violations]
} -result {0 0 0 1 ok 1}

test rules-run-bound {a run of 1.00 um is not past the bound, 1.01 um is} -body {
    set on [case m2_run_on_bound]
    set past [case m2_run_past_bound]
    list [status $on] [value $on m2_e_violations] \
        [status $past] [near [value $past m2_e_min_space_um] 0.2 0.0005] [value $past m2_e_violations]
} -result {0 0 1 ok 1}

test rules-narrow-beside-wide {a 0.2 um Metal3 line 0.23 um from a wide one} -body {
    set result [case m3_narrow_beside_wide]
    list [status $result] [near [value $result m3_e_min_space_um] 0.23 0.0005] [value $result m3_e_violations]
} -result {1 ok 1}

test rules-on-limit {Metal1 0.22 um from a wide line passes} -body {
    set result [case m1_on_limit]
    list [status $result] [near [value $result m1_e_min_space_um] 0.22 0.0005] [value $result m1_e_violations]
} -result {0 ok 0}

test rules-wide-metal1 {an 11 um Metal1 line 0.5 um from another over 12 um, then over 10 um} -body {
    set long [case m1_wide_close]
    set short [case m1_wide_short]
    list [status $long] [near [value $long m1_f_min_space_um] 0.5 0.0005] [value $long m1_f_violations] \
        [value $long m1_e_violations] \
        [status $short] [value $short m1_f_wide_parts] [value $short m1_f_min_space_um] \
        [value $short m1_f_violations] [near [value $short m1_e_min_space_um] 0.5 0.0005]
} -result {1 ok 1 0 0 1 {m1_f_min_space_um not printed} 0 ok}

test rules-topmetal2 {6 um TopMetal2 lines 4 um apart over 60 um} -body {
    set result [case tm2_close]
    list [status $result] [near [value $result tm2_br_min_space_um] 4 0.0005] [value $result tm2_br_violations] \
        [says $result "FAIL (TM2.bR)"]
} -result {1 ok 1 ok}

# Inputs that cannot be checked

test rules-missing-layout {a layout that is not there} -body {
    set result [check $scratch/nothing_here.gds]
    list [status $result] [says $result "CANNOT RUN"]
} -result {2 ok}

test rules-garbled-layout {a file that is no GDS} -body {
    set result [case garbled]
    list [status $result] [says $result "cannot read"]
} -result {2 ok}

test rules-no-activ {a layout without Activ} -body {
    set result [case no_activ]
    list [status $result] [says $result "has no Activ"]
} -result {2 ok}

test rules-two-tops {two top cells and none named} -body {
    set result [case two_tops]
    list [status $result] [says $result "2 top cells"]
} -result {2 ok}

test rules-named-top {two top cells, one named} -body {
    set result [check $scratch/two_tops.gds block]
    list [status $result] [near [value $result lu_b_worst_um] 13 0.01]
} -result {0 ok}

test rules-diagonal {a Metal2 shape at 45 degrees} -body {
    set result [case m2_diagonal]
    list [status $result] [says $result "not Manhattan"]
} -result {2 ok}

test rules-no-argument {no layout named} -body {
    status [check]
} -result 2

tcltest::cleanupTests
