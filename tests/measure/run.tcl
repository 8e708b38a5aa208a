#!/usr/bin/env tclsh
# Measurement scripts against known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [lsort [glob -nocomplain -directory [file join $root tests cases] {codesweep_*.sp} {compliance_*.sp} {macro_*.sp} {linearity_*.sp} {charge_*.sp} {bestcode_*.sp} {pulse_*.sp} {release_*.sp} {mismatch_*.sp} {chain_*.sp} {chaincode_*.sp} {wake_*.sp} {forced_*.sp} {wide_*.sp} {heldcode_*.sp} {single_*.sp}]]
if {[llength $cases] == 0} {
    puts "no measurement cases found"
    exit 1
}

# Read the expected figures, or a required failure, from the case's comments
proc expectations {path} {
    set wanted {}
    set failure 0
    set file [open $path r]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\*\s+expect\s+failure\s*$} $line]} {
            set failure 1
        } elseif {[regexp {^\*\s+expect\s+(\w+)\s+(\S+)\s*$} $line -> name value]} {
            dict set wanted $name $value
        }
    }
    close $file
    return [list $wanted $failure]
}

# Within 0.2 % or 0.002 of the answer, far tighter than a factor of 2 or a sign
proc close_to {value answer} {
    return [expr {abs($value - $answer) <= 0.002 + 0.002 * abs($answer)}]
}

set failed {}
set index 0
foreach path $cases {
    incr index
    set name [file rootname [file tail $path]]
    puts "\[$index/[llength $cases]\] $name"
    lassign [expectations $path] wanted failure
    if {!$failure && [dict size $wanted] == 0} {
        puts "  the case states no expectation"
        lappend failed $name
        continue
    }

    # Run from the case's folder, so its includes resolve
    cd [file dirname $path]
    set status [catch {exec ngspice -b [file tail $path] 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        set exited [expr {$code eq "CHILDSTATUS"}]
    } else {
        set exited 0
    }
    set errors [regexp -all -line {^Error} $output]

    if {$failure} {
        if {$status && ($exited || $errors)} {
            puts "  failed as it must"
        } else {
            puts "  ran clean on input that must fail"
            lappend failed $name
        }
        continue
    }
    if {$status || $errors} {
        puts "  ngspice failed:"
        puts [join [lrange [split $output "\n"] end-10 end] "\n"]
        lappend failed $name
        continue
    }
    dict for {figure answer} $wanted {
        if {![regexp -line "^$figure\\s+=\\s+(\\S+)" $output -> value]} {
            puts "  $figure was not printed"
            lappend failed $name
        } elseif {![close_to $value $answer]} {
            puts "  $figure is $value, not $answer"
            lappend failed $name
        } else {
            puts "  $figure $value"
        }
    }
}

set failed [lsort -unique $failed]
puts "[expr {[llength $cases] - [llength $failed]}] of [llength $cases] measurement cases passed"
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
