#!/usr/bin/env tclsh
# Flow report reader against known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow flow.tcl]

set cases [lsort [glob -nocomplain -type d -directory [file join $root tests cases] flow_*]]
if {[llength $cases] == 0} {
    puts "no flow cases found"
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

# Within 0.2 % or 0.001 of the answer
proc close_to {value answer} {
    return [expr {abs($value - $answer) <= 0.001 + 0.002 * abs($answer)}]
}

set passed 0
set failed {}
set index 0
foreach case $cases {
    incr index
    set name [file tail $case]
    puts "\[$index/[llength $cases]\] $name"
    lassign [expectations [file join $case expect]] wanted failure

    set status [catch {flow_figures [file join $case 5_2_route.log] $case 1.8} figures]
    if {$failure} {
        if {$status} {
            puts "  failed as it must: $figures"
            incr passed
        } else {
            puts "  read clean on input that must fail: $figures"
            lappend failed $name
        }
        continue
    }
    if {$status} {
        puts "  failed: $figures"
        lappend failed $name
        continue
    }

    set good 1
    dict for {figure answer} $wanted {
        if {![dict exists $figures $figure]} {
            puts "  $figure was not given"
            set good 0
        } elseif {![close_to [dict get $figures $figure] $answer]} {
            puts "  $figure is [dict get $figures $figure], not $answer"
            set good 0
        } else {
            puts "  $figure [dict get $figures $figure]"
        }
    }
    if {$good} {
        incr passed
    } else {
        lappend failed $name
    }
}

puts ""
puts "$passed passed, [llength $failed] failed"
if {[llength $failed] > 0} {
    puts "failed: [join $failed {, }]"
    exit 1
}
exit 0
