# Netlist widths against the ones the choices and the tables derive

package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sizing/netlist_lib.tcl
set scratch build/test_widths
file delete -force $scratch
file mkdir $scratch/lut/typical
file copy tests/cases/sizing_stack.tsv $scratch/lut/typical/sg13_lv_nmos.tsv
source tests/common.tcl

set models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
set cell [read_lines tests/cases/sizing_netlist.spice]
set choices [read_lines tests/cases/sizing_choices.tcl]

proc run {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

# size.tcl on the test block, with its lines edited by line number
proc check_cell {{netlist_edits {}} {choice_edits {}}} {
    global scratch cell choices
    set netlist $cell
    foreach {line text} $netlist_edits {lset netlist $line $text}
    set chosen $choices
    foreach {line text} $choice_edits {lset chosen $line $text}
    write_file $scratch/cell.spice [join $netlist \n]\n
    write_file $scratch/choices.tcl [join $chosen \n]\n
    lassign [run sizing/size.tcl --lut $scratch/lut --netlist $scratch/cell.spice $scratch/choices.tcl] \
        status output
    return [list $status {*}[verdict $output]]
}

# The mismatches size.tcl lists, or its closing line when there are none
proc verdict {output} {
    set lines [split $output \n]
    set problems [lmap line $lines {
        if {![string match "  *" $line]} continue
        string trim $line
    }]
    if {[llength $problems]} {return $problems}
    set closing [lsearch -inline -glob $lines "every MOS device*"]
    if {$closing ne ""} {return [list $closing]}
    return [list "no verdict in: $output"]
}

# Edits that give the three segments of xm (lines 2 to 4) a new width
proc stack_width {width} {
    global cell
    set edits {}
    foreach line {2 3 4} {lappend edits $line [regsub {w=\S+} [lindex $cell $line] w=$width]}
    return $edits
}

# Netlist reading

test netlist-devices {stacks merged, widths per segment, passives left out} -body {
    lmap device [netlist::devices tests/cases/sizing_netlist.spice $models] {
        dict with device {list $block $name $type $segments $l $w $ng}
    }
} -result {{cell xm nmos 3 2.0 6.0 2} {cell xref nmos 1 2.0 4.0 1} {cell xdummy nmos 1 2.0 2.0 1}}

test netlist-units {SPICE scale factors in um} -body {
    lmap text {8.66u 2000n 1e-6 0.5 2.5e-7} {format %.6g [netlist::microns $text]}
} -result {8.66 2 1 500000 0.25}

test netlist-bad-number {a width that is not a number} -body {
    netlist::microns 4x
} -returnCodes error -result {'4x' has an unknown scale suffix}

test netlist-missing {netlist that does not exist} -body {
    netlist::devices $scratch/none.spice $models
} -returnCodes error -result {netlist build/test_widths/none.spice not found}

test netlist-unknown-model {instance of a model that is neither MOS nor passive} -body {
    write_file $scratch/unknown.spice [join [linsert $cell 7 "xq in out bias vss nomodel w=1u"] \n]
    netlist::devices $scratch/unknown.spice $models
} -returnCodes error -match glob -result {*line 8: xq is an instance of nomodel, which is neither a kit MOS device nor a known passive}

test netlist-plain-element {a line that is not a subcircuit instance} -body {
    write_file $scratch/element.spice [join [linsert $cell 7 "r1 in out 1k"] \n]
    netlist::devices $scratch/element.spice $models
} -returnCodes error -match glob -result {*line 8: element 'r1' is not a kit device}

test netlist-segments-differ {stack segments of unequal width} -body {
    write_file $scratch/differ.spice [join [lreplace $cell 3 3 [regsub {w=6u} [lindex $cell 3] w=5u]] \n]
    netlist::devices $scratch/differ.spice $models
} -returnCodes error -match glob -result {*cell stack xm: xmb has w 5.0, xma has w 6.0}

test netlist-segments-named {stack whose segments do not share a stem} -body {
    write_file $scratch/named.spice [join [lreplace $cell 4 4 [regsub {^xmc} [lindex $cell 4] xzz]] \n]
    netlist::devices $scratch/named.spice $models
} -returnCodes error -match glob -result {*cell stack xma, xmb, xzz is not named as one stem and a letter per segment}

test netlist-no-ends {subcircuit without .ends} -body {
    write_file $scratch/open.spice [join [lrange $cell 0 end-1] \n]
    netlist::devices $scratch/open.spice $models
} -returnCodes error -result {build/test_widths/open.spice: cell has no .ends}

# Width check on the test block, grid 0.005 um

test widths-match {every width as derived} -body {
    check_cell
} -match glob -result {0 {every MOS device of cell.spice has a choice, and every width is within 0.005 um*}}

test widths-inside-grid {a stack 0.004 um wide of its derived width, both ways} -body {
    list [lindex [check_cell [stack_width 6.004u]] 0] [lindex [check_cell [stack_width 5.996u]] 0]
} -result {0 0}

test widths-outside-grid {a stack 0.006 um too wide, and too narrow} -body {
    list [check_cell [stack_width 6.006u]] [check_cell [stack_width 5.994u]]
} -result {{1 {cell/xm: W 6.006 um in the netlist, 6.0000 um derived (+0.0060, grid 0.005)}}\
    {1 {cell/xm: W 5.994 um in the netlist, 6.0000 um derived (-0.0060, grid 0.005)}}}

test widths-chosen-wider {a choice 0.006 um wider than the netlist, and the stack it sets} -body {
    check_cell {} [list 1 "device xref nmos -block cell -l 2 -i 1e-7 -vds 0.2 -w 4.006"]
} -result {1 {cell/xref: W 4.000 um in the netlist, 4.0060 um derived (-0.0060, grid 0.005)}\
    {cell/xm: W 6.000 um in the netlist, 6.0090 um derived (-0.0090, grid 0.005)}}

test widths-no-choice {a netlist device without a choice} -body {
    check_cell {} {3 {}}
} -result {1 {cell/xdummy (1 x 2.0 um, line 9) has no choice}}

test widths-stale-choice {a choice for a device the netlist lacks} -body {
    check_cell {} [list 3 "dummy xgone nmos -block cell -l 2 -w 2"]
} -result {1 {cell/xgone is chosen but in no netlist} {cell/xdummy (1 x 2.0 um, line 9) has no choice}}

test widths-segment-count {a stack with a segment fewer than its choice} -body {
    check_cell [list 3 [string map {" mb mc " " mb vss "} [lindex $cell 3]] 4 {}]
} -result {1 {cell/xm: segments 2 in the netlist, 3 in the choices}}

test widths-missing-netlist {a netlist that does not exist} -body {
    run sizing/size.tcl --lut $scratch/lut --netlist $scratch/none.spice tests/cases/sizing_choices.tcl
} -match glob -result {1 {size.tcl: netlist build/test_widths/none.spice not found*}}

# The sized blocks against the project's tables

test widths-blocks {every device of the sized blocks at its derived width} -body {
    if {[catch {exec make --no-print-directory lut 2>@1} message]} {
        return "make lut failed: $message"
    }
    set netlists [lmap block {sense_mirror control_amp bias tia_amp adc_comparator} {list --netlist netlist/$block.spice}]
    lassign [run sizing/size.tcl --lut build/lut {*}[join $netlists] sizing/choices.tcl] status output
    list $status {*}[verdict $output]
} -match glob -result {0 {every MOS device of sense_mirror.spice, control_amp.spice, bias.spice, tia_amp.spice, adc_comparator.spice has a choice, and every width is within 0.005 um of the derived one}}

tcltest::cleanupTests
