# Wire-load bench of the macro against netlists with known sums

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl

set cases tests/cases/wire_loads

# Exit status and merged output of one run
proc wire_loads {netlist {schematic tests/cases/wire_loads/schematic.spice}} {
    set status [catch {exec tclsh benches/wire_loads.tcl --netlist $netlist --schematic $schematic 2>@1} output]
    return [list $status $output]
}

proc printed {output name} {
    set found [regexp -all -inline -line "^${name} = (\\S+)$" $output]
    if {[llength $found] != 2} {return "$name printed [expr {[llength $found] / 2}] times"}
    return [lindex $found 1]
}

test wire-loads-known {11 fF in the macro less 6.5 fF in the blocks is 4.5 fF of wire} -body {
    lassign [wire_loads $cases/known.spice] status output
    list $status [near [printed $output net_wire_ff] 4.5 1e-6] [near [printed $output net_estimate_ff] 10 1e-9] \
        [near [printed $output headroom_ff] 5.5 1e-6]
} -result {0 ok ok ok}

test wire-loads-over {a wire above its estimate gives negative headroom} -body {
    lassign [wire_loads $cases/over.spice] status output
    list $status [near [printed $output net_wire_ff] 12.5 1e-6] [near [printed $output headroom_ff] -2.5 1e-6]
} -result {0 ok ok}

test wire-loads-merged {a capacitor between two pins that the macro joins counts on neither side} -body {
    lassign [wire_loads $cases/merged.spice $cases/merged_schematic.spice] status output
    list $status [near [printed $output net_wire_ff] 1.0 1e-6]
} -result {0 ok}

test wire-loads-missing-net {a net with no capacitance in the macro fails} -body {
    lassign [wire_loads $cases/missing_net.spice] status output
    list $status [regexp {net net has no capacitance in the extracted macro} $output] [regexp {headroom_ff} $output]
} -result {1 1 0}

test wire-loads-garbled {a capacitor line without its value fails} -body {
    lassign [wire_loads $cases/garbled.spice] status output
    list $status [regexp {garbled} $output] [regexp {headroom_ff} $output]
} -result {1 1 0}

test wire-loads-bad-value {a capacitor value that is no number fails} -body {
    lassign [wire_loads $cases/bad_value.spice] status output
    list $status [regexp {has value '9q'} $output] [regexp {headroom_ff} $output]
} -result {1 1 0}

test wire-loads-no-netlist {a netlist that is not there fails} -body {
    lassign [wire_loads $cases/absent.spice] status output
    list $status [regexp {no netlist} $output]
} -result {1 1}

tcltest::cleanupTests
