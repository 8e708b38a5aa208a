#!/usr/bin/env tclsh
# Merge of extracted fingers against known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts merge_extracted.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests merge]
file mkdir $scratch

# Run the merge; returns its exit status and its output file's text
proc merge {input output} {
    file delete $output
    set status [catch {exec tclsh $::script $input $output 2>@1} message]
    set text ""
    if {[file exists $output]} {
        set file [open $output r]
        set text [read $file]
        close $file
    }
    return [list $status $text $message]
}

set failed {}

# known answer: three fingers merged, the others kept apart
puts "\[1/5\] merge_known"
lassign [merge [file join $cases merge_known.spice] [file join $scratch known.spice]] status text message
set file [open [file join $cases merge_known.merged] r]
set answer [read $file]
close $file
if {$status} {
    puts "  failed: [lindex [split $message \n] 0]"
    lappend failed merge_known
} elseif {[string trim $text] ne [string trim $answer]} {
    puts "  the merged netlist differs from the answer:\n$text"
    lappend failed merge_known
} else {
    puts "  matches the answer"
}

# inputs that must fail, and leave no netlist behind (merge_suffix: an unknown scale suffix)
foreach name {merge_garbled merge_truncated merge_missing merge_suffix} index {2 3 4 5} {
    puts "\[$index/5\] $name"
    lassign [merge [file join $cases $name.spice] [file join $scratch $name.spice]] status text message
    if {$status && $text eq ""} {
        puts "  failed as it must: [lindex [split $message \n] 0]"
    } else {
        puts "  ran clean on input that must fail"
        lappend failed $name
    }
}

if {[llength $failed]} {
    puts "merge tests failed: [join $failed {, }]"
    exit 1
}
puts "merge tests passed"
