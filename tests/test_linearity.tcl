# DNL and INL from group weights, against weights with known answers

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl
set scratch build/test_linearity
file delete -force $scratch
file mkdir $scratch

set ideal {seg0 512 seg1 512 seg2 512 seg3 512 seg4 512 seg5 512 seg6 512
    bit8 256 bit7 128 bit6 64 bit5 32 bit4 16 bit3 8 bit2 4 bit1 2 bit0 1 term 1}

# Run the measure on a run log holding these weights, scaled as the AC run gives them
proc linearity {name weights {extra {}}} {
    global scratch
    set lines {}
    dict for {group value} $weights {lappend lines "weight_$group = [expr {$value / 4300.0}]"}
    write_file $scratch/$name.log "[join [concat $lines $extra] \n]\n"
    set status [catch {exec tclsh benches/measures/linearity.tcl $scratch/$name.log 2>@1} output]
    set figures {}
    foreach {match key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {dict set figures $key $value}
    return [list $status $figures $output]
}

test linearity-ideal {ideal weights give zero DNL and INL} -body {
    lassign [linearity ideal $ideal] status figures
    list $status [near [dict get $figures dnl_abs_lsb] 0 1e-9] [near [dict get $figures inl_abs_lsb] 0 1e-9]
} -result {0 ok ok}

test linearity-heavy-bit {bit3 one LSB heavy: +1 LSB where bit3 first rises, at code 8} -body {
    lassign [linearity heavy [dict replace $ideal bit3 9]] status figures
    list $status [near [dict get $figures dnl_high_lsb] 1 1e-3] [dict get $figures dnl_high_code] \
        [near [dict get $figures dnl_low_lsb] -1 1e-3] [dict get $figures dnl_low_code]
} -result {0 ok 8 ok 16}

test linearity-light-segment {seg3 one LSB light: -1 LSB at code 2048, where seg3 comes on} -body {
    lassign [linearity light [dict replace $ideal seg3 511]] status figures
    list $status [near [dict get $figures dnl_low_lsb] -1 1e-3] [dict get $figures dnl_low_code]
} -result {0 ok 2048}

test linearity-worst-later {seg1 0.2 LSB heavy, seg4 0.6 LSB heavy: the worst is seg4's, at code 2560} -body {
    lassign [linearity order_a [dict replace $ideal seg1 512.2 seg4 512.6]] status figures
    list [near [dict get $figures dnl_high_lsb] 0.6 2e-3] [dict get $figures dnl_high_code] \
        [near [dict get $figures dnl_abs_lsb] 0.6 2e-3]
} -result {ok 2560 ok}

test linearity-worst-earlier {the same sizes swapped: the worst is seg1's, at code 1024} -body {
    lassign [linearity order_b [dict replace $ideal seg1 512.6 seg4 512.2]] status figures
    list [near [dict get $figures dnl_high_lsb] 0.6 2e-3] [dict get $figures dnl_high_code]
} -result {ok 1024}

test linearity-inl-sign {seg0 8 LSB heavy bows the line: INL rises to about +6 LSB by code 512} -body {
    lassign [linearity bow [dict replace $ideal seg0 520]] status figures
    list [near [dict get $figures inl_high_lsb] [expr {8 - 8 * 512 / 4095.0 * 4095 / 4103.0}] 0.05] \
        [dict get $figures inl_high_code]
} -result {ok 512}

test linearity-missing {a weight that was not printed fails} -body {
    lassign [linearity missing [dict remove $ideal bit4]] status figures output
    list $status [regexp {weight_bit4 is missing} $output] [dict exists $figures dnl_abs_lsb]
} -result {1 1 0}

test linearity-garbled {a weight that is no number fails} -body {
    lassign [linearity garbled [dict remove $ideal bit2] {"weight_bit2 = 0.0009x"}] status figures output
    list $status [regexp {weight_bit2 = '0.0009x'} $output] [dict exists $figures dnl_abs_lsb]
} -result {1 1 0}

test linearity-no-log {a run log that is not there fails} -body {
    set status [catch {exec tclsh benches/measures/linearity.tcl $scratch/absent.log 2>@1} output]
    list $status [regexp {no run log} $output]
} -result {1 1}

tcltest::cleanupTests
