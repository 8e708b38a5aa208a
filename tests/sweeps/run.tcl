#!/usr/bin/env tclsh
# Seed summary against known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sweeps seeds.tcl]

set cases [lsort [glob -nocomplain -type d -directory [file join $root tests cases] seeds_*]]
if {[llength $cases] == 0} {
    puts "no seed cases found"
    exit 1
}

# Read the expected figures, or a required failure
proc expectations {path} {
    set wanted {}
    set failure 0
    set file [open $path r]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        } elseif {[regexp {^failure$} $line]} {
            set failure 1
        } elseif {[regexp {^(\w+)\s+(\S+)$} $line -> name value]} {
            dict set wanted $name $value
        } else {
            error "$path: cannot read '$line'"
        }
    }
    close $file
    return [list $wanted $failure]
}

# Within 0.1 % or 1e-5 of the answer
proc close_to {value answer} {
    return [expr {abs($value - $answer) <= 1e-5 + 0.001 * abs($answer)}]
}

set failed {}
set index 0
foreach case $cases {
    incr index
    set name [file tail $case]
    puts "\[$index/[llength $cases]\] $name"
    lassign [expectations [file join $case expect]] wanted failure
    if {!$failure && [dict size $wanted] == 0} {
        puts "  the case states no expectation"
        lappend failed $name
        continue
    }

    set status [catch {seed_summary $case} result]
    if {$failure} {
        if {$status} {
            puts "  failed as it must: $result"
        } else {
            puts "  read clean on input that must fail"
            lappend failed $name
        }
        continue
    }
    if {$status} {
        puts "  failed: $result"
        lappend failed $name
        continue
    }
    set summary [lindex $result 0]
    dict for {figure answer} $wanted {
        if {![dict exists $summary $figure]} {
            puts "  $figure was not given"
            lappend failed $name
        } elseif {![close_to [dict get $summary $figure] $answer]} {
            puts "  $figure is [dict get $summary $figure], not $answer"
            lappend failed $name
        } else {
            puts "  $figure [dict get $summary $figure]"
        }
    }
}

set failed [lsort -unique $failed]
puts "[expr {[llength $cases] - [llength $failed]}] of [llength $cases] seed cases passed"
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
