# Welch estimate of a one-sided power spectral density, and its rms over a band

namespace eval spectrum {}

proc spectrum::power_of_two {count} {
    return [expr {$count >= 2 && ($count & ($count - 1)) == 0}]
}

# Radix-2 FFT of a real sequence, as lists of real and imaginary parts
proc spectrum::fft {values} {
    set count [llength $values]
    if {![power_of_two $count]} {error "FFT length $count is not a power of two"}

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    set bits [expr {int(round(log($count) / log(2)))}]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        set rest $i
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset real $reversed [lindex $values $i]
    }

    # butterflies
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($step * $k)}]
            set wi [expr {sin($step * $k)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set partner [expr {$start + $half}]
                set odd_real [lindex $real $partner]
                set odd_imaginary [lindex $imaginary $partner]
                set tr [expr {$wr * $odd_real - $wi * $odd_imaginary}]
                set ti [expr {$wr * $odd_imaginary + $wi * $odd_real}]
                set even_real [lindex $real $start]
                set even_imaginary [lindex $imaginary $start]
                lset real $start [expr {$even_real + $tr}]
                lset imaginary $start [expr {$even_imaginary + $ti}]
                lset real $partner [expr {$even_real - $tr}]
                lset imaginary $partner [expr {$even_imaginary - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Hann-windowed segments of length samples, half overlapped, each less its
# own mean. Returns the frequencies and the one-sided density in unit^2/Hz.
proc spectrum::welch {samples rate length} {
    if {![power_of_two $length]} {error "segment length $length is not a power of two"}
    if {$rate <= 0} {error "sample rate $rate is not positive"}
    set count [llength $samples]
    if {$count < $length} {error "$count samples, fewer than one segment of $length"}

    set pi [expr {acos(-1)}]
    set window {}
    set window_power 0.0
    for {set i 0} {$i < $length} {incr i} {
        set w [expr {0.5 - 0.5 * cos(2 * $pi * $i / $length)}]
        lappend window $w
        set window_power [expr {$window_power + $w * $w}]
    }

    set bins [expr {$length / 2 + 1}]
    set sum [lrepeat $bins 0.0]
    set segments 0
    for {set start 0} {$start + $length <= $count} {incr start [expr {$length / 2}]} {
        set segment [lrange $samples $start [expr {$start + $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$segment] / $length}]
        set windowed [lmap value $segment w $window {expr {($value - $mean) * $w}}]
        lassign [fft $windowed] real imaginary
        for {set k 0} {$k < $bins} {incr k} {
            set power [expr {[lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2}]
            lset sum $k [expr {[lindex $sum $k] + $power}]
        }
        incr segments
    }

    set frequencies {}
    set densities {}
    for {set k 0} {$k < $bins} {incr k} {
        set scale [expr {($k == 0 || $k == $bins - 1) ? 1.0 : 2.0}]
        lappend frequencies [expr {double($k) * $rate / $length}]
        lappend densities [expr {$scale * [lindex $sum $k] / ($segments * $rate * $window_power)}]
    }
    return [list $frequencies $densities $segments]
}

# rms over the bins from low to high, both included
proc spectrum::band_rms {frequencies densities low high} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "spectrum: [llength $frequencies] frequencies and [llength $densities] densities"
    }
    set step [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}]
    set power 0.0
    set used 0
    foreach frequency $frequencies density $densities {
        if {$frequency >= $low && $frequency <= $high} {
            set power [expr {$power + $density * $step}]
            incr used
        }
    }
    if {$used == 0} {error "spectrum: no bin between $low and $high Hz"}
    return [expr {sqrt($power)}]
}
