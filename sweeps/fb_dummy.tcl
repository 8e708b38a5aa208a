#!/usr/bin/env tclsh
# Trimmed code with and without the clock-load dummy on fb

source [file join [file dirname [info script]] seeds.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sweeps/fb_dummy.tcl WITH_LOG WITHOUT_LOG"
    exit 2
}

puts "fb_dummy: reading both macro runs"
set status 0
foreach label {with without} log $argv {
    if {[catch {seed_figures $log} figures]} {
        puts stderr "fb_dummy: $figures"
        set status 1
        continue
    }
    foreach name {trim_code best_code code_error residual_pct} {
        puts "${label}_$name = [format %g [dict get $figures $name]]"
    }
}
exit $status
