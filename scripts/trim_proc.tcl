#!/usr/bin/env tclsh
# Production trim

set root [file normalize [file join [file dirname [info script]] ..]]
set nominal 20e-6
set cycle_limit 160
set residual_limit_pct 1.0

proc usage {} {
    puts stderr "usage: tclsh scripts/trim_proc.tcl model \[MISMATCH_PCT ...\]"
    puts stderr "       tclsh scripts/trim_proc.tcl transistors \[MACRO_LOG\]"
    exit 2
}

# Send one tester command to the model and return its answer
proc tester {command args} {
    global pipe
    puts $pipe [join [list $command {*}$args]]
    flush $pipe
    if {[gets $pipe answer] < 0} {error "the tester closed after '$command $args'"}
    if {[string match "error *" $answer]} {error "tester: $answer"}
    return $answer
}

# Trim one part: assert trim_en, wait, read the code, force it and measure the pin current
proc trim_part {} {
    global cycle_limit nominal

    # power-on reset
    tester set rst_n 0
    tester cycles 3
    tester set rst_n 1
    tester cycles 5

    tester set trim_en 1
    tester cycles $cycle_limit
    if {[tester read done] ne "done 1"} {error "done is low $cycle_limit cycles after trim_en"}
    if {![regexp {^code (\d+)$} [tester read code] -> code]} {error "the code can't be read"}

    tester set code_in $code
    tester set code_frc 1
    if {[tester read code] ne "code $code"} {error "the forced code does not hold $code"}

    # test mode: tm_up and tm_dn held, cpout at 0.9 V
    tester set test 1
    if {![regexp {^current (\S+)$} [tester measure] -> current]} {error "the current can't be read"}
    return [list $code [expr {100.0*$current/$nominal}]]
}

# Trim a lot of parts on the model, one power-up each
proc run_model {mismatches} {
    global root pipe residual_limit_pct
    set build [file join $root build trim_proc]
    file mkdir $build
    set image [file join $build trim_tester.vvp]
    puts "compiling the tester around the logic and the model"
    exec iverilog -g2012 -Wall -Wno-timescale -o $image -s trim_tester \
        [file join $root scripts trim_tester.sv] [file join $root rtl cptrim_ctrl.sv] \
        [file join $root model cptrim_model.sv] 2>@1

    set failed 0
    puts [format "%6s %14s %6s %14s  %s" part "mismatch %" code "residual %" result]
    foreach mismatch $mismatches {
        set pipe [open "|vvp -n $image" r+]
        fconfigure $pipe -buffering line
        tester mismatch $mismatch
        set status [catch {trim_part} result]
        catch {puts $pipe quit; flush $pipe}
        catch {close $pipe}
        incr part
        if {$status} {
            puts [format "%6d %14.3f %6s %14s  FAIL %s" $part $mismatch - - $result]
            incr failed
            continue
        }
        lassign $result code residual
        set verdict [expr {abs($residual) <= $residual_limit_pct ? "pass" : "FAIL"}]
        if {$verdict ne "pass"} {incr failed}
        puts [format "%6d %14.3f %6d %14.3f  %s" $part $mismatch $code $residual $verdict]
    }
    puts "$failed of [llength $mismatches] parts failed the trim on the model"
    return $failed
}

# Read the production steps out of a whole-macro run on transistors
proc read_macro {text} {
    global cycle_limit residual_limit_pct
    foreach name {trim_cycles trim_code residual_pct best_code code_error} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "the macro run printed no $name"
        }
        set figures($name) $value
    }
    set forced {}
    foreach {- code pct} [regexp -all -inline -line {^macro: forced code (\d+) reads (\S+) %} $text] {
        lappend forced $code $pct
    }
    if {[llength $forced] == 0} {error "the macro run forced no code"}

    puts [format "trim_en to done      %8.1f cycles (limit %d)" $figures(trim_cycles) $cycle_limit]
    puts [format "trimmed code         %8d" [expr {int($figures(trim_code))}]]
    puts [format "residual at the code %8.3f %% (limit %.1f %%)" $figures(residual_pct) $residual_limit_pct]
    foreach {code pct} $forced {
        puts [format "forced code %2d       %8.3f %%" $code $pct]
    }
    puts [format "best code of the sweep %6d, %d from the trimmed code" \
        [expr {int($figures(best_code))}] [expr {int($figures(code_error))}]]
    set good [expr {$figures(trim_cycles) <= $cycle_limit && $figures(residual_pct) <= $residual_limit_pct}]
    puts [expr {$good ? "the part passes the trim" : "the part FAILS the trim"}]
    return [expr {!$good}]
}

# Run the whole macro at typical in ngspice, or read a run already made
proc run_transistors {log} {
    global root
    if {$log eq ""} {
        set log [file join $root build trim_proc transistors_tt.log]
        file mkdir [file dirname $log]
        puts "running the whole macro on transistors at tt (several CPU minutes)"
        if {[catch {exec tclsh [file join $root scripts sim.tcl] tt > $log 2>@1} message]} {
            error "the macro run failed: $message"
        }
    }
    puts "reading $log"
    set file [open $log r]
    set text [read $file]
    close $file
    return [read_macro $text]
}

set target [lindex $argv 0]
switch -- $target {
    model {
        set mismatches [lrange $argv 1 end]
        if {[llength $mismatches] == 0} {
            set mismatches {-15.7 -12.0 -6.35 -2.6 -0.125 0.0 0.9 3.1 4.375 8.8 12.0 15.2}
        }
        set failed [run_model $mismatches]
    }
    transistors {
        if {[catch {run_transistors [lindex $argv 1]} failed]} {
            puts "trim_proc: $failed"
            exit 1
        }
    }
    default usage
}
exit [expr {$failed > 0}]
