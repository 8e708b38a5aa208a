#!/usr/bin/env tclsh
# Search logic testbenches

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set build [file join $root build rtl]
set tests {tb_search tb_wake tb_reset tb_logic}

# With -figures a testbench passes once it finishes, and the figures that it prints judge it
set figures 0
if {[lindex $argv 0] eq "-figures"} {
    set figures 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} {
    set tests $argv
}

file mkdir $build

# Run a command, echo its output as it comes, return its exit status
proc run {outputVar args} {
    upvar $outputVar output
    set output ""
    set pipe [open "|$args 2>@1" r]
    fconfigure $pipe -buffering line
    while {[gets $pipe line] >= 0} {
        puts "  $line"
        append output $line "\n"
    }
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        puts "  $message"
        return 1
    }
    return 0
}

set failed {}
set index 0

foreach test $tests {
    incr index
    set source [file join $root tests rtl $test.sv]
    set image  [file join $build $test.vvp]
    puts "\[$index/[llength $tests]\] $test"

    # Compile
    file delete -force $image
    if {![file exists $source]} {
        puts "  $source is missing"
        lappend failed $test
        continue
    }
    set status [run output iverilog -g2012 -Wall -Wno-timescale -o $image -s $test \
                    $source [file join $root rtl cptrim_ctrl.sv] [file join $root model cptrim_model.sv]]
    if {$status != 0 || ![file exists $image]} {
        puts "  compile failed"
        lappend failed $test
        continue
    }

    # Simulate, and require the pass line (or the finish line) as well as a clean exit
    set status [run output vvp -n $image]
    set ending [expr {$figures ? "finished" : "passed"}]
    set passed [regexp -line "^$test $ending\$" $output]
    if {$status != 0 || !$passed} {
        puts "  $test FAILED"
        lappend failed $test
    }
}

# Summarise
puts ""
puts "[expr {[llength $tests] - [llength $failed]}] of [llength $tests] testbenches passed"
if {[llength $failed] > 0} {
    puts "failed: [join $failed {, }]"
    exit 1
}
exit 0
