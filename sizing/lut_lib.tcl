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
        dict lappend curves [lrange $row 0 1] $row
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

# L and VDS must match stored values because we do not interpolate between curves.
proc lut::curve {table length vds} {
    set lengths {}
    set vds_values {}
    dict for {key rows} [dict get $table curves] {
        lassign $key stored_length stored_vds
        if {abs($stored_length - $length) <= 1e-6 * $length && abs($stored_vds - $vds) <= 1e-6} {
            return $rows
        }
        lappend lengths $stored_length
        lappend vds_values $stored_vds
    }
    set lengths [lmap value [lsort -real -unique $lengths] {format %g $value}]
    set vds_values [lmap value [lsort -real -unique $vds_values] {format %g $value}]
    error "[dict get $table path]: no curve at L = $length um, VDS = $vds V\
        (stored L: $lengths, stored VDS: $vds_values)"
}

# Interpolation

# Search from high VGS down, so a gm/ID target lands on the strong inversion
# side when the curve turns over near VGS = 0.
proc lut::interpolate {rows key target} {
    variable columns
    switch -- $key {
        jd   {set column 3; set x_target [expr {log($target)}]}
        gmid {set column 4; set x_target $target}
        vgs  {set column 2; set x_target $target}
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

proc lut::at_jd {table length vds jd} {
    if {$jd <= 0} {error "ID/W must be positive, got $jd"}
    return [interpolate [curve $table $length $vds] jd $jd]
}

proc lut::at_gmid {table length vds gmid} {
    return [interpolate [curve $table $length $vds] gmid $gmid]
}

proc lut::at_vgs {table length vds vgs} {
    return [interpolate [curve $table $length $vds] vgs $vgs]
}
