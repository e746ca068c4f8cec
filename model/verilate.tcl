# Building and running the real-number model under Verilator

namespace eval verilate {
    variable sources [lmap name {nantrode_stated.sv nantrode.sv nantrode_tb.sv} {
        file join [file dirname [file normalize [info script]]] $name
    }]
}

# Builds the testbench with the given parameters in folder and returns the binary.
# Parameters are set at build time, so each set of them is its own build.
proc verilate::build {folder parameters} {
    variable sources
    if {[auto_execok verilator] eq ""} {
        error "verilator is not on the PATH"
    }
    foreach source $sources {
        if {![file readable $source]} {error "missing model source $source"}
    }
    set overrides {}
    dict for {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {error "model parameter '$name' is not a parameter name"}
        if {[string is integer -strict $value]} {
            lappend overrides -G$name=$value
        } else {
            lappend overrides -G$name=[format %.17g [fit::number $value "model parameter $name"]]
        }
    }
    file delete -force $folder
    file mkdir $folder
    set command [list verilator --binary -j 1 --top-module nantrode_tb \
        -Mdir [file join $folder obj] {*}$overrides {*}$sources]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "verilator build failed: [string range $output 0 2000]"
    }
    set binary [file join $folder obj Vnantrode_tb]
    if {![file executable $binary]} {error "verilator left no binary $binary"}
    return $binary
}

# Runs the model over currents in range (wide or narrow), each held for
# repeat samples, into output_path
proc verilate::run {binary currents output_path {repeat 1} {range wide}} {
    if {$range ni {wide narrow}} {error "model range '$range' is neither wide nor narrow"}
    set high_gain [expr {$range eq "narrow"}]
    set input_path [file rootname $output_path].in
    set channel [open $input_path w]
    foreach current $currents {
        puts $channel [format %.17g [fit::number $current "model input"]]
    }
    close $channel
    file delete -force $output_path
    if {[catch {exec $binary +input=$input_path +output=$output_path +repeat=$repeat +high_gain=$high_gain 2>@1} output]} {
        error "model run failed: [string range $output 0 2000]"
    }
    if {![file exists $output_path]} {error "model run wrote no $output_path"}
}

# Rows of sensor current, copy current, out and potential error that a run wrote
proc verilate::read_output {path count} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trimright $text \n] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 4} {
            error "model output: garbled line '$line'"
        }
        lappend rows [lmap value $values {fit::number $value "model output"}]
    }
    if {[llength $rows] != $count} {
        error "model output: [llength $rows] samples, $count expected"
    }
    return $rows
}
