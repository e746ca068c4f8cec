# Helpers shared by the test files

proc near {value expected tolerance} {
    if {![string is double -strict $value]} {return "'$value' is not a number"}
    if {abs($value - $expected) <= $tolerance} {return ok}
    return "$value is not within $tolerance of $expected"
}

proc relative {value expected tolerance} {
    return [near $value $expected [expr {abs($expected) * $tolerance}]]
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_lines {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# Merged output of one batch run. It starts in the project root, so source
# finds benches/measures there as it does through signoff's sourcepath.
proc ngspice {deck} {
    catch {exec ngspice -b -n $deck 2>@1} output
    return $output
}

# Figures of a run that must be clean, since signoff voids a run on
# any error; each test file reads the figures its own way
proc clean_figures {deck} {
    set output [ngspice $deck]
    if {[regexp -line {^\s*(Error\y.*|.* failed!)$} $output line]} {
        error "$deck: $line"
    }
    return [figures $output]
}
