# Model parameters from block simulations, and the model against the transistors

namespace eval fit {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # model parameters, their printed names and the scale from the SI unit
    variable printed {
        COPY_GAIN copy_gain 1
        COPY_OFFSET_A copy_offset_na 1e9
        TRANSIMPEDANCE_OHM transimpedance_kohm 1e-3
        A2_OFFSET_V a2_offset_mv 1e3
        TRANSIMPEDANCE_NARROW_OHM transimpedance_narrow_kohm 1e-3
        A2_OFFSET_NARROW_V a2_offset_narrow_mv 1e3
        POTENTIAL_OFFSET_V potential_offset_mv 1e3
        POTENTIAL_SLOPE_OHM potential_slope_kohm 1e-3
    }
}

# A finite number, or an error naming what it should have been
proc fit::number {value what} {
    variable number_pattern
    if {![regexp $number_pattern $value]} {
        error "$what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# ngspice output that a figure must not come from
proc fit::check_run {name output} {
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\y} $line]
            || [regexp {failed!\s*$} $line]
            || [regexp -nocase {transient op} $line]
            || [regexp -nocase {timestep too small} $line]
            || [regexp -nocase {simulation\(s\) aborted} $line]} {
            error "$name: [string trim $line]"
        }
    }
}

# Rows of the lines that start with tag, each of exactly columns numbers.
# Exactly count rows must be there.
proc fit::points {name output tag columns count} {
    set rows {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} continue
        set values [lrange $fields 1 end]
        if {[llength $values] != $columns} {
            error "$name: garbled line '[string trim $line]'"
        }
        lappend rows [lmap value $values {number $value "$name: $tag value"}]
    }
    if {[llength $rows] != $count} {
        error "$name: [llength $rows] lines of $tag, $count expected"
    }
    return $rows
}

proc fit::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# Least-squares line y = slope x + intercept, about the means for conditioning
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit: [llength $xs] abscissae and [llength $ys] ordinates"
    }
    if {$count < 3} {
        error "line fit: $count points, at least 3 needed"
    }
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sum_xy 0.0
    set sum_xx 0.0
    foreach x $xs y $ys {
        set sum_xy [expr {$sum_xy + ($x - $mean_x) * ($y - $mean_y)}]
        set sum_xx [expr {$sum_xx + ($x - $mean_x) ** 2}]
    }
    if {$sum_xx <= 0} {
        error "line fit: all abscissae equal"
    }
    set slope [expr {$sum_xy / $sum_xx}]
    return [dict create slope $slope intercept [expr {$mean_y - $slope * $mean_x}]]
}

# Transimpedance and offset of A2 from its rows of copy current, out and vref_tia
proc fit::a2_range {name rows} {
    if {[catch {line [column $rows 0] [column $rows 1]} transimpedance]} {
        error "$name: $transimpedance"
    }
    if {[dict get $transimpedance slope] <= 0} {
        error "$name: out does not rise with the copy current"
    }
    set references [column $rows 2]
    set reference [expr {[tcl::mathop::+ {*}$references] / [llength $references]}]
    return [list [dict get $transimpedance slope] [expr {[dict get $transimpedance intercept] - $reference}]]
}

# Model parameters, named as in model/nantrode.sv, from four block runs:
#   mirror: sensed and copied current of sense_mirror with the bias block
#   a2, a2_narrow: copy current, out and vref_tia of A2 alone in each range
#   a1: sensor current and potential error of A1 with its sink
proc fit::parameters {mirror a2 a2_narrow a1} {
    set sensed [column $mirror 0]
    if {[tcl::mathfunc::min {*}$sensed] <= 0} {
        error "mirror: a sensed current is not positive"
    }
    set copy [line $sensed [column $mirror 1]]
    if {[dict get $copy slope] <= 0} {
        error "mirror: the copy does not rise with the sensed current"
    }

    lassign [a2_range A2 $a2] transimpedance offset
    lassign [a2_range "A2 narrow" $a2_narrow] narrow_transimpedance narrow_offset
    if {$narrow_transimpedance <= $transimpedance} {
        error [format "A2 narrow: %.4g kOhm, not above the wide range's %.4g kOhm" \
            [expr {$narrow_transimpedance / 1e3}] [expr {$transimpedance / 1e3}]]
    }

    set sensor [column $a1 0]
    if {[tcl::mathfunc::min {*}$sensor] <= 0} {
        error "A1: a sensor current is not positive"
    }
    set potential [line $sensor [column $a1 1]]

    return [dict create \
        COPY_GAIN [dict get $copy slope] \
        COPY_OFFSET_A [dict get $copy intercept] \
        TRANSIMPEDANCE_OHM $transimpedance \
        A2_OFFSET_V $offset \
        TRANSIMPEDANCE_NARROW_OHM $narrow_transimpedance \
        A2_OFFSET_NARROW_V $narrow_offset \
        POTENTIAL_OFFSET_V [dict get $potential intercept] \
        POTENTIAL_SLOPE_OHM [dict get $potential slope]]
}

# Worst deviation from the best-fit line in % of full scale, as the transfer
# bench measures it
proc fit::nonlinearity {currents outs} {
    set line [line $currents $outs]
    set slope [dict get $line slope]
    set intercept [dict get $line intercept]
    set span [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    set full_scale [expr {$slope * $span}]
    if {$full_scale <= 0} {
        error "nonlinearity: out does not rise with the current"
    }
    set worst 0.0
    foreach current $currents value $outs {
        set worst [expr {max($worst, abs($value - $intercept - $slope * $current))}]
    }
    return [dict create slope $slope intercept $intercept full_scale_v $full_scale \
        nonlinearity_pct_fs [expr {100 * $worst / $full_scale}]]
}

# Worst |model - transistors| over the sweep in % of the transistors' full
# scale, their best-fit slope times the current span
proc fit::transfer_error {currents transistors model} {
    set count [llength $currents]
    if {[llength $transistors] != $count || [llength $model] != $count} {
        error "comparison: $count currents, [llength $transistors] transistor and [llength $model] model outputs"
    }
    set slope [dict get [line $currents $transistors] slope]
    set span [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    set full_scale [expr {$slope * $span}]
    if {$full_scale <= 0} {
        error "comparison: the transistors' out does not rise with the current"
    }
    set worst 0.0
    set worst_index 0
    set index 0
    foreach transistor $transistors value $model {
        set difference [expr {abs($value - $transistor)}]
        if {$difference > $worst} {
            set worst $difference
            set worst_index $index
        }
        incr index
    }
    return [dict create \
        error_pct_fs [expr {100 * $worst / $full_scale}] \
        worst_v $worst \
        worst_index $worst_index \
        full_scale_v $full_scale]
}

# Worst |a - b| of two equal lists
proc fit::worst_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "comparison: [llength $first] and [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# "name = value" lines of the parameters, as the model bench prints them
proc fit::print_parameters {parameters} {
    variable printed
    set lines {}
    foreach {parameter name scale} $printed {
        lappend lines "$name = [format %.10g [expr {$scale * [dict get $parameters $parameter]}]]"
    }
    return [join $lines \n]
}

# Model parameters back from those lines; each must be there exactly once
proc fit::read_parameters {text} {
    variable printed
    set parameters {}
    foreach {parameter name scale} $printed {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "parameter $name printed [expr {[llength $values] / 2}] times"
        }
        dict set parameters $parameter [expr {[number [lindex $values 1] $name] / $scale}]
    }
    return $parameters
}
