#!/usr/bin/env tclsh
# Honlo calibration co-simulation test

set root [file normalize [file join [file dirname [info script]] ..]]
set library [file join $root build cosim honlo_cal_cosim.so]
set folder [file join $root build tests cosim_logic]
set simulated_us 17.6

proc fail_now {message} {
    puts "FAIL  $message"
    puts "0 passed, 1 failed"
    exit 1
}

# Check the inputs
if {![info exists env(PDK_ROOT)]} {
    fail_now "PDK_ROOT is not set"
}
if {![file exists $library]} {
    fail_now "$library is missing, build it with vlnggen first"
}
set kit [file join $env(PDK_ROOT) sky130A]

# Write the run deck with the typical models and the kit's cells
puts "writing the run deck in $folder"
file mkdir $folder
set source [open [file join $root tests cosim_logic.sp]]
set lines [split [read $source] "\n"]
close $source
set deck [open [file join $folder run.sp] w]
puts $deck [lindex $lines 0]
puts $deck ".lib $kit/libs.tech/combined/sky130.lib.spice tt"
puts $deck ".include $kit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
puts $deck [string map [list \$ROOT $root] [join [lrange $lines 1 end] "\n"]]
close $deck

# Run ngspice on one thread
puts "running ngspice ($simulated_us us, about a minute)"
set log [file join $folder run.log]
if {[catch {exec ngspice -b [file join $folder run.sp] >& $log}]} {
    fail_now "ngspice stopped with an error, see $log"
}

# Read the printed figures
set handle [open $log]
set text [read $handle]
close $handle
array set value {}
foreach {line name number} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
    if {[string is double -strict $number]} {
        set value($name) $number
    }
}

# Expected figures as name, low and high
# The first search's div stays 4.9% fast at every code, so it ends at code 31 with fail high.
set checks {
    window1        399.0  401.0
    window2        399.0  401.0
    window3        799.0  801.0
    window4       1599.0 1601.0
    window5       1599.0 1601.0
    window6       3999.0 4001.0
    window7       3999.0 4001.0
    start_code      15.9   16.1
    after_d1        23.9   24.1
    after_d2        27.9   28.1
    after_d3        30.9   31.1
    decision2_us     0.0    2.0
    done_us         13.8   14.2
    final_code      30.9   31.1
    final_fail       1.6    2.0
    final_run        1.6    2.0
    reset_code      15.9   16.1
    reset_run        0.0    0.2
    reset_done       0.0    0.2
    slow_after_d1    7.9    8.1
    slow_after_d2    3.9    4.1
    slow_after_d3    0.9    1.1
    settle_reset     0.0    0.2
    settle_start     1.6    2.0
    settle_lag_ns   -0.5    0.5
    settle_search    0.0    0.2
    settle_off       0.0    0.2
    settle_restart   1.6    2.0
}

# Compare
set passed 0
set failed 0
foreach {name low high} $checks {
    if {![info exists value($name)]} {
        puts "FAIL  $name is missing"
        incr failed
    } elseif {$value($name) < $low || $value($name) > $high} {
        puts "FAIL  $name = $value($name), expected $low to $high"
        incr failed
    } else {
        puts "pass  $name = $value($name)"
        incr passed
    }
}

# Report the cost
if {[regexp -line {^Transient analysis time = (\S+)} $text -> seconds]} {
    puts [format "cpu_s_per_us = %.2f" [expr {$seconds / $simulated_us}]]
} else {
    puts "FAIL  transient analysis time is missing"
    incr failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
