# SAR logic: its benches, lint, synthesis and d_cosim run, and planted faults

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl
set scratch build/test_logic
file delete -force $scratch
file mkdir $scratch

# The error message of a script that must fail, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

proc tool {name} {
    if {[auto_execok $name] eq ""} {error "missing tool: $name"}
}

# Exit status and output of a command, stderr included
proc run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "crashed: $output"}]
    }
    return [list $status $output]
}

# Checks, failures and conversions from the self-checking bench's output
proc bench_summary {text} {
    if {![regexp -line {^adc_sar_tb: (\d+) checks, (\d+) failures$} $text -> checks failures]} {
        error "adc_sar_tb: no summary line"
    }
    if {![regexp -line {^adc_sar_tb: (\d+) conversions$} $text -> conversions]} {
        error "adc_sar_tb: no count of conversions"
    }
    return [dict create checks $checks failures $failures conversions $conversions]
}

# Samples, unknown samples and conversions from the reset test's output
proc reset_summary {text} {
    if {![regexp -line {^adc_sar_reset_tb: (\d+) samples, (\d+) unknown, (\d+) conversions$} $text -> samples unknown conversions]} {
        error "adc_sar_reset_tb: no summary line"
    }
    return [dict create samples $samples unknown $unknown conversions $conversions]
}

# Codes that the d_cosim deck printed, in order
proc printed_codes {text} {
    set codes {}
    foreach line [split $text \n] {
        if {[regexp {^code = (.*)$} $line -> value]} {
            if {![string is integer -strict $value]} {error "code is not a whole number: '$value'"}
            lappend codes $value
        }
    }
    return $codes
}

# A copy of the RTL with one of tests/faults applied, in its own folder
proc faulty_rtl {fault} {
    global scratch
    set folder [file normalize $scratch/$fault]
    file mkdir $folder/logic
    file copy -force logic/adc_sar.sv $folder/logic/adc_sar.sv
    exec patch -s -p1 -d $folder -i [file normalize tests/faults/$fault.patch]
    return $folder
}

# Parsers

test summary-bench {a bench summary read back} -body {
    bench_summary "adc_sar_tb: 207 conversions\nadc_sar_tb: 17709 checks, 3 failures\n"
} -result {checks 17709 failures 3 conversions 207}

test summary-bench-missing {a bench that stopped before its summary fails} -body {
    list [failure {bench_summary "adc_sar_tb: 207 conversions\nFAIL at 10 ns: code 1"}] \
        [failure {bench_summary "adc_sar_tb: 17709 checks, 0 failures"}]
} -result {{adc_sar_tb: no summary line} {adc_sar_tb: no count of conversions}}

test summary-reset-garbled {a reset summary with a count missing fails} -body {
    failure {reset_summary "adc_sar_reset_tb: 1466 samples, 0 unknown"}
} -result {adc_sar_reset_tb: no summary line}

test codes-garbled {a code that is not a whole number fails} -body {
    list [printed_codes "code = 1000\ncode_value = 2.0e3\ncode = 2048\n"] [failure {printed_codes "code = 1000\ncode = nan\n"}]
} -result {{1000 2048} {code is not a whole number: 'nan'}}

test tool-missing {a missing tool fails rather than skips} -body {
    failure {tool no_such_simulator}
} -result {missing tool: no_such_simulator}

# Self-checking bench

test logic-bench {at least 200 conversions and every check passed} -body {
    tool iverilog
    tool vvp
    lassign [run make -s sar_tb] status output
    set summary [bench_summary $output]
    list $status [dict get $summary failures] [expr {[dict get $summary conversions] >= 200}] \
        [expr {[dict get $summary checks] >= 10000}]
} -result {0 0 1 1}

test logic-bench-fault {a range applied during a conversion fails the bench} -body {
    tool iverilog
    tool vvp
    set folder [faulty_rtl sar_range_in_conversion]
    lassign [run make -s sar_tb SAR_RTL=$folder/logic/adc_sar.sv LOGIC_DIR=$folder] status output
    set summary [bench_summary $output]
    list [expr {$status != 0}] [expr {[dict get $summary failures] > 0}] \
        [string match "*high_gain changed during the conversion*" $output]
} -result {1 1 1}

# Reset test

test logic-reset {no output unknown from the assertion of reset on} -body {
    tool iverilog
    tool vvp
    lassign [run make -s sar_reset] status output
    set summary [reset_summary $output]
    list $status [dict get $summary unknown] [dict get $summary conversions] [expr {[dict get $summary samples] >= 1000}]
} -result {0 0 2 1}

test logic-reset-fault {a code register without reset fails the reset test} -body {
    tool iverilog
    tool vvp
    set folder [faulty_rtl sar_code_no_reset]
    lassign [run make -s sar_reset SAR_RTL=$folder/logic/adc_sar.sv LOGIC_DIR=$folder] status output
    set summary [reset_summary $output]
    list [expr {$status != 0}] [expr {[dict get $summary unknown] > 0}] [string match "*code xxxxxxxxxxxx*" $output]
} -result {1 1 1}

# Lint

test logic-lint {adc_sar passes Verilator's full lint with the kit's cell} -body {
    tool verilator
    lassign [run make -s sar_lint] status output
    list $status [regexp {%(Warning|Error)} $output]
} -result {0 0}

test logic-lint-own-code {the kit's waiver leaves our code checked: an unused signal fails} -body {
    tool verilator
    set folder [file normalize $scratch/unused]
    file mkdir $folder
    set text [join [read_lines logic/adc_sar.sv] \n]
    set changed [regsub {\n    logic testing;\n} $text "\n    logic testing;\n    logic spare;\n" text]
    write_file $folder/adc_sar.sv $text\n
    lassign [run make -s sar_lint SAR_RTL=$folder/adc_sar.sv LOGIC_DIR=$folder] status output
    list $changed [expr {$status != 0}] [string match "*UNUSEDSIGNAL*spare*" $output]
} -result {1 1 1}

# Synthesis

test logic-synth {Yosys synthesises adc_sar with both clock gates and no latch} -body {
    tool yosys
    lassign [run make -s sar_synth] status output
    set log [join [read_lines build/logic/synth.log] \n]
    list $status [regexp {\m2\s+sg13g2_lgcp_1\M} $log] [string match "*Found and reported 0 problems*" $log]
} -result {0 1 1}

# d_cosim

test logic-cosim {three conversions in ngspice through d_cosim and Icarus give their codes} -body {
    tool iverilog
    tool ngspice
    lassign [run make -s sar_cosim] status output
    list $status [printed_codes $output] [string match "*rror*" $output] [string match "*mismatched*" $output]
} -result {0 {1000 2048 3583} 0 0}

# The settling bench runs until the logic marks codes valid again, so it must
# wait exactly the logic's SETTLE_CYCLES at 1 MHz.
test logic-settle-wait {the settling bench waits SETTLE_CYCLES of the RTL and its d_cosim wrapper} -body {
    set cycles {}
    foreach file {logic/adc_sar.sv logic/adc_sar_cosim.sv} {
        set text [join [read_lines $file] \n]
        if {![regexp {parameter int SETTLE_CYCLES = (\d+)} $text -> value]} {error "$file has no SETTLE_CYCLES"}
        lappend cycles $value
    }
    set deck [join [read_lines benches/adc_settle.sp] \n]
    if {![regexp -line {^let settle = ([0-9.]+)m$} $deck -> millis]} {error "benches/adc_settle.sp has no settle time"}
    list [lindex $cycles 0] [lindex $cycles 1] [expr {round($millis * 1000)}]
} -result {6144 6144 6144}

tcltest::cleanupTests
