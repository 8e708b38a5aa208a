#!/usr/bin/env tclsh
# Model parameter fit and error against known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root model model.tcl]

set cases [lsort [glob -nocomplain -directory [file join $root tests cases] model_*.txt]]
if {[llength $cases] == 0} {
    puts "no model cases found"
    exit 1
}

# Read the expected figures, or a required failure, from the case's comments
proc expectations {text} {
    set wanted {}
    set failure 0
    foreach line [split $text "\n"] {
        if {[regexp {^#\s+expect\s+failure\s*$} $line]} {
            set failure 1
        } elseif {[regexp {^#\s+expect\s+(\w+)\s+(\S+)\s*$} $line -> name value]} {
            dict set wanted $name $value
        }
    }
    return [list $wanted $failure]
}

# Within 0.2 % or 0.0002 of the answer, far tighter than a factor of 2 or a sign
proc close_to {value answer} {
    return [expr {abs($value - $answer) <= 0.0002 + 0.002*abs($answer)}]
}

# The whole reading: both decks' lines, the model's lines, and the figures
proc figures {text} {
    set currents [model::steady $text]
    set transistor [model::pumped $text]
    set parameters [model::parameters $currents $transistor]
    set charges [model::charges $text]
    set error [model::error_pct $transistor $charges [dict get $parameters t_overlap]]
    return [model::figures $parameters $error]
}

set failed {}
set index 0
foreach path $cases {
    incr index
    set name [file rootname [file tail $path]]
    puts "\[$index/[llength $cases]\] $name"
    set file [open $path r]
    set text [read $file]
    close $file
    lassign [expectations $text] wanted failure
    if {!$failure && [dict size $wanted] == 0} {
        puts "  the case states no expectation"
        lappend failed $name
        continue
    }

    set status [catch {figures $text} result]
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
    dict for {figure answer} $wanted {
        if {![dict exists $result $figure]} {
            puts "  $figure was not given"
            lappend failed $name
        } elseif {![close_to [dict get $result $figure] $answer]} {
            puts "  $figure is [dict get $result $figure], not $answer"
            lappend failed $name
        } else {
            puts "  $figure [dict get $result $figure]"
        }
    }
}

# The model's own equations at known parameters: charge a cycle in trim mode at three codes,
# and in normal mode (0.4 ns overlap) at both signs of phase error
incr index
puts "\[$index/[expr {[llength $cases] + 1}]\] model equations"
set build [file join $root build model]
file mkdir $build
set image [file join $build tb_model.vvp]
set known {+i_base=16.75e-6 +i_bit0=0.1e-6 +i_bit1=0.2e-6 +i_bit2=0.4e-6 +i_bit3=0.8e-6
           +i_bit4=1.6e-6 +i_bit5=3.2e-6 +i_half=0.05e-6 +i_dn=20e-6 +t_overlap=2e-9 +q_overlap=0.5e-15}
set answers {trim {0 -5.9 32 0.5 63 6.7} 0.5e-9 {32 10.0 0 7.12} -0.5e-9 {32 -10.0} 0 {63 1.24}}
if {[catch {
    exec iverilog -g2012 -Wall -o $image -s tb_model [file join $root model tb_model.sv] \
        [file join $root model cptrim_model.sv] 2>@1
    dict for {phase wanted} $answers {
        set mode [expr {$phase eq "trim" ? "" : "+phase=$phase"}]
        set charges [model::charges [exec vvp -n $image {*}$known {*}$mode]]
        dict for {code answer} $wanted {
            set value [expr {[dict get $charges $code]*1e15}]
            if {![close_to $value $answer]} {error "code $code at phase $phase gives $value fC, not $answer"}
            puts "  code $code at phase $phase: $value fC"
        }
    }
} message]} {
    puts "  failed: $message"
    lappend failed equations
}

set failed [lsort -unique $failed]
puts "[expr {[llength $cases] + 1 - [llength $failed]}] of [expr {[llength $cases] + 1}] model cases passed"
if {[llength $failed]} {
    puts "failed: [join $failed {, }]"
    exit 1
}
