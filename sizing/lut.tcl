#!/usr/bin/env tclsh
# Build the gm/ID lookup tables with ngspice

source [file join [file dirname [info script]] lut_lib.tcl]

set lengths {0.13 0.25 0.5 1 2 4 8 10 16 26}
set vds_values {0.05 0.1 0.12 0.15 0.2 0.3 0.4 0.6}
set vgs_stop 1.32
set vgs_step 0.005
set width 10
set max_jobs 6
set timeout 120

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

# Decks

proc instance {index} {return "xm$index"}

proc op_vector {device index name} {
    return "@n.[instance $index].n$device\[$name\]"
}

proc write_deck {corner device type library temperature} {
    global lengths vds_values vgs_stop vgs_step width model_file
    set sign [expr {$type eq "pmos" ? -1 : 1}]

    set lines [list "* gm/ID sweep of $device at $corner ($library, $temperature C)"]
    lappend lines ".lib $model_file $library" ".temp $temperature" "vg g 0 0"
    foreach length $lengths index [lsearch -all $lengths *] {
        lappend lines "vd$index d$index 0 0" \
            "[instance $index] d$index g 0 0 $device w=${width}u l=${length}u ng=1"
    }

    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=7"
    set vectors {}
    foreach index [lsearch -all $lengths *] {
        set names [lmap name {ids gm gds vth vdss cgg} {op_vector $device $index $name}]
        lappend lines "save [join $names]"
        lappend vectors {*}$names
    }
    foreach vds $vds_values vds_index [lsearch -all $vds_values *] {
        foreach index [lsearch -all $lengths *] {
            lappend lines "alter vd$index dc=[expr {$sign * $vds}]"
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
    global lengths vgs_stop vgs_step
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
    foreach index [lsearch -all $lengths *] {
        foreach name {ids gm gds vth vdss cgg} {
            if {![dict exists $data [op_vector $device $index $name]]} {
                fail "$::out_dir/$path: vector [op_vector $device $index $name] missing"
            }
        }
    }
    return $data
}

proc write_table {corner device library temperature} {
    global lengths vds_values width
    set lines [list "# $device $library $temperature C, W = $width um, ng = 1, VSB = 0;\
        L um, VDS V, VGS V, ID/W A/um, gm/ID 1/V, gds/ID 1/V, VT V, Vdsat V, Cgg/W F/um"]
    lappend lines [join $lut::columns \t]

    foreach vds_index [lsearch -all $vds_values *] {
        set data_by_vds($vds_index) [read_data $corner/$device.vds$vds_index.dat $device]
    }

    foreach length $lengths index [lsearch -all $lengths *] {
        foreach vds $vds_values vds_index [lsearch -all $vds_values *] {
            set data $data_by_vds($vds_index)
            set vgs_list [dict get $data v-sweep]
            foreach name {ids gm gds vth vdss cgg} {
                set $name [dict get $data [op_vector $device $index $name]]
            }
            foreach vgs $vgs_list id $ids g $gm o $gds vt $vth vdsat $vdss c $cgg {
                set id [expr {abs($id)}]
                if {$id <= 0} {fail "$device at $corner: zero drain current at L = $length, VGS = $vgs"}
                lappend lines [format "%g\t%g\t%.4f\t%.6e\t%.6g\t%.6g\t%.6g\t%.6g\t%.6e" \
                    $length $vds [expr {abs($vgs)}] [expr {$id / $width}] [expr {$g / $id}] \
                    [expr {$o / $id}] $vt $vdsat [expr {$c / $width}]]
            }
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
        lut::load $corner/$device.tsv
        puts "wrote $out_dir/$corner/$device.tsv"
    }
}

set channel [open stamp w]
close $channel
