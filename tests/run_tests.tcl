#!/usr/bin/env tclsh
# Run every tests/test_*.tcl and total the results

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Known misses, as test name and reason. They are reported but do not fail the run.
set known_misses {
}

set passed 0
set failures {}
foreach file [lsort [glob -nocomplain tests/test_*.tcl]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    set name [file tail $file]

    set summary {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}
    if {![regexp -line $summary $output -> total file_passed skipped file_failed]} {
        lappend failures "$name (stopped before its summary)"
        continue
    }
    incr passed $file_passed

    set failed_tests [lmap {match test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set test}]
    lappend failures {*}$failed_tests
    for {set i [llength $failed_tests]} {$i < $file_failed} {incr i} {
        lappend failures "$name (unnamed failure)"
    }

    # A skipped test counts as failed, so a check that cannot run is never silent.
    for {set i 0} {$i < $skipped} {incr i} {
        lappend failures "$name (skipped test)"
    }
}

set unexpected {}
foreach failure $failures {
    if {![dict exists $known_misses $failure]} {lappend unexpected $failure}
}

if {[llength $unexpected]} {
    puts "failed:"
    foreach failure $unexpected {puts "  $failure"}
}
puts "known misses:"
if {![dict size $known_misses]} {puts "  none"}
dict for {test reason} $known_misses {
    set state [expr {$test in $failures ? "missed" : "passed"}]
    puts "  $test ($state): $reason"
}
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $unexpected] > 0}]
