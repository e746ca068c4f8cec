# gm/ID lookup tables: kit data, table loading and interpolation

namespace eval lut {
    variable kits {
        ihp-sg13g2 {
            models    libs.tech/ngspice/models/cornerMOSlv.lib
            spiceinit libs.tech/ngspice/.spiceinit
            devices   {nmos sg13_lv_nmos pmos sg13_lv_pmos}
            corners   {typical {mos_tt 27} slow_cold {mos_ss 0} fast_hot {mos_ff 70}}
        }
    }
    variable columns {L VDS VGS ID/W gm/ID gds/ID VT Vdsat Cgg/W}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Kit data

proc lut::kit {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "unknown kit '$name' (known kits: [dict keys $kits])"
    }
    return [dict get $kits $name]
}

proc lut::device {kit type} {
    set devices [dict get [kit $kit] devices]
    if {![dict exists $devices $type]} {
        error "unknown device type '$type' for kit $kit (known: [dict keys $devices])"
    }
    return [dict get $devices $type]
}

proc lut::table_path {dir corner device} {
    return [file join $dir $corner $device.tsv]
}

# Loading

# N, the number of series segments, is optional and 1 where it is missing.
proc lut::load {path} {
    variable columns
    variable number
    if {![file isfile $path]} {
        error "table $path not found (run make lut first)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set header {}
    set curves [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} continue

        if {![llength $header]} {
            set header $fields
            set positions {}
            foreach name $columns {
                set position [lsearch -exact $header $name]
                if {$position < 0} {
                    error "$path: column $name missing from the header line"
                }
                lappend positions $position
            }
            set segments_position [lsearch -exact $header N]
            continue
        }

        if {[llength $fields] != [llength $header]} {
            error "$path line $line_number: [llength $fields] fields, the header has [llength $header]"
        }
        set row {}
        foreach position $positions name $columns {
            set value [lindex $fields $position]
            if {![regexp $number $value]} {
                error "$path line $line_number: $name '$value' is not a number"
            }
            lappend row [expr {double($value)}]
        }
        if {[lindex $row 3] <= 0} {
            error "$path line $line_number: ID/W must be positive"
        }
        set segments 1
        if {$segments_position >= 0} {
            set segments [lindex $fields $segments_position]
            if {![string is integer -strict $segments] || $segments < 1} {
                error "$path line $line_number: N '$segments' is not a segment count"
            }
        }
        dict lappend curves [list $segments {*}[lrange $row 0 1]] $row
    }
    if {![dict size $curves]} {
        error "$path holds no data"
    }

    dict for {key rows} $curves {
        dict set curves $key [lsort -real -index 2 $rows]
    }
    return [dict create path $path curves $curves]
}

# Curve selection

# L and VDS must match stored values because we do not interpolate between
# curves. A stack is found by its segment count and the L of one segment.
proc lut::curve {table length vds {segments 1}} {
    set lengths {}
    set shapes {}
    set vds_values {}
    dict for {key rows} [dict get $table curves] {
        lassign $key stored_segments stored_length stored_vds
        if {$stored_segments == $segments && abs($stored_length - $length) <= 1e-6 * $length
                && abs($stored_vds - $vds) <= 1e-6} {
            return $rows
        }
        if {$stored_segments == 1} {
            lappend lengths $stored_length
        } else {
            lappend shapes [list $stored_segments $stored_length]
        }
        lappend vds_values $stored_vds
    }
    set lengths [lmap value [lsort -real -unique $lengths] {format %g $value}]
    set shapes [lmap shape [lsort -unique [lsort -real -index 1 [lsort -integer -index 0 $shapes]]] {
        format "%d x %g" {*}$shape
    }]
    if {![llength $shapes]} {set shapes none}
    set vds_values [lmap value [lsort -real -unique $vds_values] {format %g $value}]
    if {$segments == 1} {
        error "[dict get $table path]: no curve at L = $length um, VDS = $vds V\
            (stored L: $lengths, stored VDS: $vds_values)"
    }
    error "[dict get $table path]: no curve for a stack of $segments x $length um at VDS = $vds V\
        (stored stacks: [join $shapes {, }], stored VDS: $vds_values)"
}

# Interpolation

# Search from high VGS down, so a gm/ID target lands on the strong inversion
# side when the curve turns over near VGS = 0.
proc lut::interpolate {rows key target} {
    variable columns
    switch -- $key {
        jd    {set column 3; set x_target [expr {log($target)}]}
        gmid  {set column 4; set x_target $target}
        vgs   {set column 2; set x_target $target}
        vdsat {set column 7; set x_target $target}
        default {error "unknown lookup key $key"}
    }

    set x_values {}
    foreach row $rows {
        set value [lindex $row $column]
        lappend x_values [expr {$key eq "jd" ? log($value) : $value}]
    }

    for {set i [expr {[llength $rows] - 2}]} {$i >= 0} {incr i -1} {
        set x0 [lindex $x_values $i]
        set x1 [lindex $x_values $i+1]
        if {($x_target - $x0) * ($x_target - $x1) > 0 || $x0 == $x1} continue

        set t [expr {($x_target - $x0) / ($x1 - $x0)}]
        set result [dict create]
        foreach name $columns a [lindex $rows $i] b [lindex $rows $i+1] {
            if {$name eq "ID/W"} {
                dict set result $name [expr {exp(log($a) + $t * (log($b) - log($a)))}]
            } else {
                dict set result $name [expr {$a + $t * ($b - $a)}]
            }
        }
        return $result
    }

    set low [::tcl::mathfunc::min {*}[lmap row $rows {lindex $row $column}]]
    set high [::tcl::mathfunc::max {*}[lmap row $rows {lindex $row $column}]]
    error "[lindex $columns $column] = $target is outside the table\
        (L = [lindex $rows 0 0] um, VDS = [lindex $rows 0 1] V, range $low to $high)"
}

proc lut::at_jd {table length vds jd {segments 1}} {
    if {$jd <= 0} {error "ID/W must be positive, got $jd"}
    return [interpolate [curve $table $length $vds $segments] jd $jd]
}

proc lut::at_gmid {table length vds gmid {segments 1}} {
    return [interpolate [curve $table $length $vds $segments] gmid $gmid]
}

proc lut::at_vgs {table length vds vgs {segments 1}} {
    return [interpolate [curve $table $length $vds $segments] vgs $vgs]
}

proc lut::at_vdsat {table length vds vdsat {segments 1}} {
    return [interpolate [curve $table $length $vds $segments] vdsat $vdsat]
}

# Stacks

# dy/dx by central differences, one-sided at the ends
proc lut::derivative {x y} {
    set count [llength $x]
    if {[llength $y] != $count} {error "derivative of [llength $y] values over $count points"}
    if {$count < 3} {error "derivative needs three points or more, got $count"}
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set low [expr {max($i - 1, 0)}]
        set high [expr {min($i + 1, $count - 1)}]
        set step [expr {[lindex $x $high] - [lindex $x $low]}]
        if {$step == 0} {error "derivative over a repeated point at [lindex $x $i]"}
        lappend result [expr {([lindex $y $high] - [lindex $y $low]) / $step}]
    }
    return $result
}

# One gate sweep of a stack of N segments, bottom segment first, to table
# points {VGS ID gm/ID gds/ID VT Vdsat Cgg}. The sweep holds vgs (signed, as
# swept), vds (stack drain to source, as a magnitude), the drain step of the
# twin stack, and per point id and id_step (top segment current of the stack
# and of its twin), vds_top, vdss_top, vth (bottom segment), cgg, cgs and
# cgd (a list per segment) and nodes (the N - 1 inner node voltages, signed).
# gm comes from the sweep's derivative, not from the segments' own gm. The
# inner nodes move with the gate, so each segment's cgs and cgd are weighted
# by the slope of its source and drain. The stack is saturated once its top
# segment is, and Vdsat is the stack drain voltage where that happens with
# the lower segments' drop held at its present value.
proc lut::stack_points {sweep} {
    foreach key {vgs vds step id id_step vds_top vdss_top vth cgg cgs cgd nodes} {
        if {![dict exists $sweep $key]} {error "stack sweep without $key"}
    }
    set vgs [dict get $sweep vgs]
    set count [llength $vgs]
    set segments [llength [dict get $sweep cgg]]
    foreach key {id id_step vds_top vdss_top vth} {
        if {[llength [dict get $sweep $key]] != $count} {
            error "stack sweep: $key holds [llength [dict get $sweep $key]] points, vgs $count"
        }
    }
    foreach key {cgs cgd} {
        if {[llength [dict get $sweep $key]] != $segments} {
            error "stack sweep: $key given for [llength [dict get $sweep $key]] segments, cgg for $segments"
        }
    }
    if {$segments < 2} {error "stack sweep with $segments segment"}
    if {[llength [dict get $sweep nodes]] != $segments - 1} {
        error "stack sweep: [llength [dict get $sweep nodes]] inner nodes for $segments segments"
    }
    foreach key {cgg cgs cgd nodes} {
        foreach values [dict get $sweep $key] {
            if {[llength $values] != $count} {error "stack sweep: a $key vector is not $count points long"}
        }
    }

    set ids [lmap value [dict get $sweep id] {expr {abs($value)}}]
    foreach value $ids {
        if {$value <= 0} {error "stack sweep: zero drain current"}
    }
    set magnitude [lmap value $vgs {expr {abs($value)}}]
    set gmid [derivative $magnitude [lmap value $ids {expr {log($value)}}]]

    # Cgg with each inner node's slope against the gate
    set fixed [lrepeat $count 0.0]
    set slopes [list $fixed]
    foreach node [dict get $sweep nodes] {
        lappend slopes [derivative $vgs $node]
    }
    lappend slopes $fixed
    set cgg_total $fixed
    foreach cgg [dict get $sweep cgg] cgs [dict get $sweep cgs] cgd [dict get $sweep cgd] \
            source [lrange $slopes 0 end-1] drain [lrange $slopes 1 end] {
        set cgg_total [lmap total $cgg_total g $cgg s $cgs d $cgd slope_s $source slope_d $drain {
            expr {$total + $g - $s * $slope_s - $d * $slope_d}
        }]
    }

    set vds [dict get $sweep vds]
    set step [dict get $sweep step]
    set points {}
    foreach v $magnitude id $ids id_step [dict get $sweep id_step] g $gmid vt [dict get $sweep vth] \
            top [dict get $sweep vds_top] top_sat [dict get $sweep vdss_top] c $cgg_total {
        lappend points [list $v $id $g [expr {(abs($id_step) - $id) / $step / $id}] $vt \
            [expr {$vds - $top + $top_sat}] $c]
    }
    return $points
}
