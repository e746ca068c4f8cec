#!/usr/bin/env tclsh
# Build the gm/ID lookup tables with ngspice

source [file join [file dirname [info script]] lut_lib.tcl]

# Single devices stay within the L range that we hold the models to. Longer
# devices are drawn as series stacks, swept as such, one {segments L} each.
set lengths {0.13 0.25 0.5 1 2 4 8 8.66 10}
set stacks {{2 8} {3 4} {3 8.66} {6 8.66}}
set vds_values {0.05 0.1 0.12 0.15 0.2 0.3 0.4 0.6}
set vgs_stop 1.32
set vgs_step 0.005
set width 10
set max_jobs 4
set timeout 120

# A stack's output conductance comes from a twin whose drain sits this much higher.
set gds_step 0.01

# PSP's cgg leaves out the overlap capacitances, so they are added to Cgg.
set single_names {ids gm gds vth vdss cgg cgsol cgdol}

proc fail {message} {
    puts stderr "lut.tcl: $message"
    exit 1
}

# Arguments

set kit ihp-sg13g2
set out_dir build/lut
foreach {option value} $argv {
    switch -- $option {
        --kit {set kit $value}
        --out {set out_dir $value}
        default {fail "unknown option '$option' (use --kit NAME --out DIR)"}
    }
}
if {[llength $argv] % 2} {fail "option [lindex $argv end] needs a value"}

# Kit and tools

if {[catch {lut::kit $kit} kit_data]} {fail $kit_data}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {fail "PDK_ROOT is not set"}
set kit_root [file join $env(PDK_ROOT) $kit]
set model_file [file join $kit_root [dict get $kit_data models]]
set spiceinit [file join $kit_root [dict get $kit_data spiceinit]]
foreach path [list $model_file $spiceinit] {
    if {![file isfile $path]} {fail "kit file $path not found"}
}
if {[auto_execok ngspice] eq ""} {fail "ngspice not found in PATH"}
if {[auto_execok timeout] eq ""} {fail "timeout not found in PATH"}
set env(PDK) $kit

file mkdir $out_dir
file copy -force $spiceinit [file join $out_dir .spiceinit]
cd $out_dir
file delete stamp

# Names in the decks

proc single {index} {return "xm$index"}

# Segment 1 is the bottom one, at the source. The twin carries the gds step.
proc segment {shape number {twin 0}} {
    return "x[expr {$twin ? "t" : "s"}]${shape}_$number"
}

proc inner_node {shape number {twin 0}} {
    return "[expr {$twin ? "t" : "s"}]${shape}n$number"
}

proc op_vector {device instance name} {
    return "@n.$instance.n$device\[$name\]"
}

proc stack_vectors {device shape segments} {
    set vectors {}
    for {set number 1} {$number <= $segments} {incr number} {
        foreach name {cgg cgs cgd cgsol cgdol} {
            lappend vectors [op_vector $device [segment $shape $number] $name]
        }
    }
    set top [segment $shape $segments]
    lappend vectors [op_vector $device $top ids] [op_vector $device $top vds] \
        [op_vector $device $top vdss] [op_vector $device [segment $shape 1] vth] \
        [op_vector $device [segment $shape $segments 1] ids]
    for {set number 1} {$number < $segments} {incr number} {
        lappend vectors "v([inner_node $shape $number])"
    }
    return $vectors
}

# Decks

proc stack_lines {device shape segments} {
    global width stacks
    set lines {}
    foreach twin {0 1} {
        set prefix [expr {$twin ? "vt" : "vs"}]
        lappend lines "$prefix$shape d$prefix$shape 0 0"
        for {set number 1} {$number <= $segments} {incr number} {
            set source [expr {$number == 1 ? 0 : [inner_node $shape [expr {$number - 1}] $twin]}]
            set drain [expr {$number == $segments ? "d$prefix$shape" : [inner_node $shape $number $twin]}]
            lappend lines "[segment $shape $number $twin] $drain g $source 0 $device w=${width}u\
                l=[lindex $stacks $shape 1]u ng=1"
        }
    }
    return $lines
}

proc write_deck {corner device type library temperature} {
    global lengths stacks vds_values vgs_stop vgs_step model_file gds_step width
    set sign [expr {$type eq "pmos" ? -1 : 1}]

    set lines [list "* gm/ID sweep of $device at $corner ($library, $temperature C)"]
    lappend lines ".lib $model_file $library" ".temp $temperature" "vg g 0 0"
    foreach length $lengths index [lsearch -all $lengths *] {
        lappend lines "vd$index d$index 0 0" \
            "[single $index] d$index g 0 0 $device w=${width}u l=${length}u ng=1"
    }
    foreach stack $stacks shape [lsearch -all $stacks *] {
        lappend lines {*}[stack_lines $device $shape [lindex $stack 0]]
    }

    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10"
    set vectors {}
    foreach index [lsearch -all $lengths *] {
        lappend vectors {*}[lmap name $::single_names {op_vector $device [single $index] $name}]
    }
    foreach stack $stacks shape [lsearch -all $stacks *] {
        lappend vectors {*}[stack_vectors $device $shape [lindex $stack 0]]
    }
    lappend lines "save [join $vectors]"

    foreach vds $vds_values vds_index [lsearch -all $vds_values *] {
        foreach index [lsearch -all $lengths *] {
            lappend lines "alter vd$index dc=[expr {$sign * $vds}]"
        }
        foreach shape [lsearch -all $stacks *] {
            lappend lines "alter vs$shape dc=[expr {$sign * $vds}]" \
                "alter vt$shape dc=[expr {$sign * ($vds + $gds_step)}]"
        }
        lappend lines "dc vg 0 [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]" \
            "wrdata $corner/$device.vds$vds_index.dat [join $vectors]"
    }
    lappend lines .endc .end

    set channel [open $corner/$device.sp w]
    puts $channel [join $lines \n]
    close $channel
}

# Table from the ngspice data

proc read_data {path device} {
    global lengths stacks vgs_stop vgs_step
    set expected [expr {round($vgs_stop / $vgs_step) + 1}]
    if {![file isfile $path]} {fail "ngspice wrote no data to $::out_dir/$path (see the .log next to it)"}
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $expected} {
        fail "$::out_dir/$path holds [llength $rows] points, expected $expected"
    }

    set data [dict create]
    foreach line $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {fail "$::out_dir/$path: short line '$line'"}
        foreach name $header value $fields {
            if {![string is double -strict $value]} {fail "$::out_dir/$path: '$value' is not a number"}
            dict lappend data $name $value
        }
    }

    set vectors {}
    foreach index [lsearch -all $lengths *] {
        lappend vectors {*}[lmap name $::single_names {op_vector $device [single $index] $name}]
    }
    foreach stack $stacks shape [lsearch -all $stacks *] {
        lappend vectors {*}[stack_vectors $device $shape [lindex $stack 0]]
    }
    foreach vector $vectors {
        if {![dict exists $data $vector]} {fail "$::out_dir/$path: vector $vector missing"}
    }
    return $data
}

proc single_rows {data device index length vds} {
    global width
    set rows {}
    set vgs_list [dict get $data v-sweep]
    foreach name $::single_names {
        set $name [dict get $data [op_vector $device [single $index] $name]]
    }
    foreach vgs $vgs_list id $ids g $gm o $gds vt $vth vdsat $vdss c $cgg source $cgsol drain $cgdol {
        set c [expr {$c + $source + $drain}]
        set id [expr {abs($id)}]
        if {$id <= 0} {fail "$device: zero drain current at L = $length, VGS = $vgs"}
        lappend rows [format "1\t%g\t%g\t%.4f\t%.6e\t%.6g\t%.6g\t%.6g\t%.6g\t%.6e" \
            $length $vds [expr {abs($vgs)}] [expr {$id / $width}] [expr {$g / $id}] \
            [expr {$o / $id}] $vt $vdsat [expr {$c / $width}]]
    }
    return $rows
}

proc stack_rows {data device shape vds} {
    global stacks width gds_step
    lassign [lindex $stacks $shape] segments length
    set sweep [dict create vgs [dict get $data v-sweep] vds $vds step $gds_step]
    set top [segment $shape $segments]
    foreach {key instance name} [list id $top ids id_step [segment $shape $segments 1] ids \
        vds_top $top vds vdss_top $top vdss vth [segment $shape 1] vth] {
        dict set sweep $key [dict get $data [op_vector $device $instance $name]]
    }
    foreach name {cgg cgs cgd} {dict set sweep $name {}}
    for {set number 1} {$number <= $segments} {incr number} {
        foreach name {cgg cgs cgd cgsol cgdol} {
            set $name [dict get $data [op_vector $device [segment $shape $number] $name]]
        }
        dict lappend sweep cgs [lmap c $cgs o $cgsol {expr {$c + $o}}]
        dict lappend sweep cgd [lmap c $cgd o $cgdol {expr {$c + $o}}]
        dict lappend sweep cgg [lmap c $cgg source $cgsol drain $cgdol {expr {$c + $source + $drain}}]
    }
    dict set sweep nodes [lmap number [lsearch -all [lrepeat [expr {$segments - 1}] 0] *] {
        dict get $data "v([inner_node $shape [expr {$number + 1}]])"
    }]

    if {[catch {lut::stack_points $sweep} points]} {
        fail "$device, $segments x $length um at VDS = $vds: $points"
    }
    set rows {}
    foreach point $points {
        lassign $point vgs id gmid gdsid vt vdsat cgg
        lappend rows [format "%d\t%g\t%g\t%.4f\t%.6e\t%.6g\t%.6g\t%.6g\t%.6g\t%.6e" \
            $segments $length $vds $vgs [expr {$id / $width}] $gmid $gdsid $vt $vdsat \
            [expr {$cgg / $width}]]
    }
    return $rows
}

proc write_table {corner device library temperature} {
    global lengths stacks vds_values width gds_step
    set lines [list "# $device $library $temperature C, W = $width um, ng = 1, VSB = 0;\
        N segments in series, L um each, VDS V, VGS V, ID/W A/um, gm/ID 1/V, gds/ID 1/V,\
        VT V, Vdsat V, Cgg/W F/um" \
        "# stacks (N > 1): gm/ID from the gate sweep, gds/ID from a [format %g [expr {$gds_step * 1e3}]] mV drain\
        step, VT of the bottom segment, Vdsat = VDS - vds + vdss of the top segment,\
        Cgg with the inner nodes following the gate; Cgg includes the overlaps"]
    lappend lines [join [concat N $lut::columns] \t]

    foreach vds_index [lsearch -all $vds_values *] {
        set data_by_vds($vds_index) [read_data $corner/$device.vds$vds_index.dat $device]
    }
    foreach length $lengths index [lsearch -all $lengths *] {
        foreach vds $vds_values vds_index [lsearch -all $vds_values *] {
            lappend lines {*}[single_rows $data_by_vds($vds_index) $device $index $length $vds]
        }
    }
    foreach shape [lsearch -all $stacks *] {
        foreach vds $vds_values vds_index [lsearch -all $vds_values *] {
            lappend lines {*}[stack_rows $data_by_vds($vds_index) $device $shape $vds]
        }
    }

    set channel [open $corner/$device.tsv w]
    puts $channel [join $lines \n]
    close $channel
}

# Job pool

proc collect {channel name} {
    global jobs_done logs
    append logs($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {set status $message}
    set log_channel [open $name.log w]
    puts -nonewline $log_channel $logs($name)
    close $log_channel
    lappend jobs_done [list $name $status]
}

proc run_decks {names} {
    global max_jobs timeout jobs_done
    set jobs_done {}
    set next 0
    for {set finished 0} {$finished < [llength $names]} {incr finished} {
        while {$next < [llength $names] && $next - [llength $jobs_done] < $max_jobs} {
            set name [lindex $names $next]
            set channel [open "|timeout $timeout ngspice -b $name.sp 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect $channel $name]
            incr next
        }
        if {[llength $jobs_done] <= $finished} {vwait jobs_done}
    }

    foreach job $jobs_done {
        lassign $job name status
        if {$status ne "ok"} {fail "ngspice failed on $::out_dir/$name.sp (see $::out_dir/$name.log): $status"}
    }
}

# Run

set names {}
dict for {corner setting} [dict get $kit_data corners] {
    lassign $setting library temperature
    file mkdir $corner
    file delete {*}[glob -nocomplain $corner/*.dat]
    dict for {type device} [dict get $kit_data devices] {
        write_deck $corner $device $type $library $temperature
        lappend names $corner/$device
    }
}

run_decks $names

dict for {corner setting} [dict get $kit_data corners] {
    lassign $setting library temperature
    dict for {type device} [dict get $kit_data devices] {
        write_table $corner $device $library $temperature
        if {[catch {lut::load $corner/$device.tsv} message]} {fail $message}
        puts "wrote $out_dir/$corner/$device.tsv"
    }
}

set channel [open stamp w]
close $channel
