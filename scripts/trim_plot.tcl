#!/usr/bin/env tclsh
# Trim sequence plot for the datasheet
# Generates doc/trim_sequence.png from a macro run's log:
#   tclsh scripts/trim_plot.tcl build/signoff/NAME/spec/macro/tt doc/trim_sequence.png

source [file join [file dirname [info script]] .. sweeps plot.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/trim_plot.tcl MACRO_RUN_FOLDER PNG"
    exit 2
}
lassign $argv folder png

# Read the deck's trim start and the period
set file [open [file join $folder run.sp] r]
set deck [read $file]
close $file
if {![regexp -line {^\.param\s+start_settle\s*=\s*(\S+)} $deck -> settle] ||
    ![regexp -line {^\.param\s+period\s*=\s*(\S+)} $deck -> period]} {
    puts stderr "trim_plot: no start_settle or period in $folder/run.sp"
    exit 1
}
proc seconds {text} {
    if {![regexp {^([0-9.eE+-]+)([munp]?)$} $text -> number unit]} {
        error "not a time: $text"
    }
    return [expr {$number * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]}]
}
set trim_start [expr {[seconds $settle] + 103.7e-9}]
set period [seconds $period]

# Read the search's steps and the best code of the settled sweep
set file [open [file join $folder run.log] r]
set steps {}
set done ""
set best ""
foreach line [split [read $file] "\n"] {
    if {[regexp {cptrim_ctrl:\s+([0-9.]+) ns search started with code (\d+)} $line -> at code]} {
        lappend steps [expr {$at * 1e-9}] $code
    } elseif {[regexp {cptrim_ctrl:\s+([0-9.]+) ns bit \d\s+\S+, .* trial code (\d+)} $line -> at code]} {
        lappend steps [expr {$at * 1e-9}] $code
    } elseif {[regexp {cptrim_ctrl:\s+([0-9.]+) ns search done with code (\d+)} $line -> at code]} {
        set done [list [expr {$at * 1e-9}] $code]
    } elseif {[regexp {^best_code\s*=\s*(\S+)} $line -> value]} {
        set best [expr {round($value)}]
    }
}
close $file
if {[llength $steps] < 4 || $done eq "" || $best eq ""} {
    puts stderr "trim_plot: $folder/run.log has no whole search or no best code"
    exit 1
}

# Trial code as a staircase against cycles from trim_en. Each decision line names the code that
# was tried in the window that it ends, so a code holds from the line before to its own.
set points {}
set from ""
foreach {at code} $steps {
    set cycle [expr {($at - $trim_start) / $period}]
    if {$from ne ""} {
        lappend points $from $code $cycle $code
    }
    set from $cycle
}
lassign $done at code
set cycle [expr {($at - $trim_start) / $period}]
lappend points $cycle $code [expr {$cycle + 10}] $code

set best_line [list 0 $best [expr {$cycle + 10}] $best]
puts "trim_plot: [expr {[llength $steps] / 2}] steps, done with code $code at cycle [format %.1f $cycle], best code $best"
plot_chart $png "Trim search at tt, extracted core" "reference cycles from trim_en" "code" \
    [list [list "trial code" blue $points 3] [list "best code of the settled sweep" red $best_line 1]] \
    {xrange {0 180 20} key bottom}
