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
