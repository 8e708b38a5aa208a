#!/usr/bin/env tclsh
# Search logic through the stock OpenROAD flow

set flow_dir [file dirname [file normalize [info script]]]
set supply_volts 1.8

# Return the submatches of the last line of a report that matches a pattern
proc last_match {path pattern} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    set found {}
    foreach line [split $text "\n"] {
        set groups [regexp -inline -- $pattern $line]
        if {[llength $groups] > 0} {
            set found [lrange $groups 1 end]
        }
    }
    if {[llength $found] == 0} {
        error "$path has no line matching '$pattern'"
    }
    return $found
}

# Accept a finite decimal number, or fail
proc parse_decimal {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$what reads '$value', which is not a number"
    }
    return [expr {double($value)}]
}

proc parse_count {value what} {
    if {![string is digit -strict $value]} {
        error "$what reads '$value', which is not a count"
    }
    return [scan $value %d]
}

# Routing and antenna violations from the detailed route's log
proc route_violations {log} {
    set drc [parse_count [last_match $log {DRT-0199\]\s+Number of violations = (\S+)\.}] "routing DRC"]
    set antenna [parse_count [last_match $log {ANT-0002\] Found (\S+) net violations\.}] "antenna check"]
    return [expr {$drc + $antenna}]
}

# Worst slacks and electrical rule violations at one corner
proc corner_figures {report} {
    dict set figures setup [parse_decimal [last_match $report {^worst slack max (\S+)$}] "$report setup"]
    dict set figures hold [parse_decimal [last_match $report {^worst slack min (\S+)$}] "$report hold"]
    set rules 0
    foreach rule {slew cap fanout} {
        incr rules [parse_count [last_match $report "^max $rule violation count (\\S+)\$"] "$report $rule"]
    }
    dict set figures rules $rules
    return $figures
}

# Supply current from the total of a power report
proc supply_current_ua {report volts} {
    set total [last_match $report {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%$}]
    set watts [parse_decimal $total "$report total power"]
    if {$watts <= 0} {
        error "$report gives no power"
    }
    return [expr {$watts / $volts * 1e6}]
}

# Figures of one run, the worst of the slow and fast corners
proc flow_figures {route_log report_dir volts} {
    set violations [route_violations $route_log]
    set rules 0
    foreach corner {slow fast} {
        set figures [corner_figures [file join $report_dir $corner.rpt]]
        foreach name {setup hold} {
            set slack [dict get $figures $name]
            if {![info exists worst($name)] || $slack < $worst($name)} {
                set worst($name) $slack
            }
        }
        set rules [expr {max($rules, [dict get $figures rules])}]
    }
    return [dict create \
        violations [expr {$violations + $rules}] \
        setup_slack_ns $worst(setup) \
        hold_slack_ns $worst(hold) \
        idd_normal_ua [supply_current_ua [file join $report_dir normal.rpt] $volts] \
        idd_trim_ua [supply_current_ua [file join $report_dir trim.rpt] $volts]]
}

# Load the routed block at one Liberty corner (in OpenROAD)
proc load_routed {} {
    read_liberty $::env(CPTRIM_LIBERTY)
    read_db [file join $::env(CPTRIM_RESULTS) 6_final.odb]
    read_sdc [file join $::flow_dir cptrim_ctrl.sdc]
    set_propagated_clock [all_clocks]
    read_spef [file join $::env(CPTRIM_RESULTS) 6_final.spef]
}

proc write_report {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Report slack, rule violations and worst paths (in OpenROAD)
proc report_timing {path} {
    sta::redirect_string_begin
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    # The rule report must come first: the fanout count on its own crashes OpenROAD 26Q2
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    sta::report_line "max slew violation count [sta::max_slew_violation_count]"
    sta::report_line "max cap violation count [sta::max_capacitance_violation_count]"
    sta::report_line "max fanout violation count [sta::max_fanout_violation_count]"
    report_checks -path_delay max -group_path_count 3 -digits 3
    report_checks -path_delay min -group_path_count 3 -digits 3
    write_report $path [sta::redirect_string_end]
}

# Report power in normal mode and during trim (in OpenROAD)
# Activities are set by hand. In normal mode every input is static and the clock gate is shut,
# so only the synchronisers and the gate see the clock. During trim the gate is open, the
# wake and integrate counter toggles as a binary down-counter, and the other search registers
# and cmp change about once in a bit's 20 cycles.
proc report_modes {normal_path trim_path} {
    set gate [get_pins search_gate.gate_cell/GATE]

    set_power_activity -input -activity 0 -duty 0
    set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
    set_power_activity -pins $gate -activity 0 -duty 0
    sta::redirect_string_begin
    report_power -digits 6
    write_report $normal_path [sta::redirect_string_end]

    set_power_activity -input_ports [get_ports trim_en] -activity 0 -duty 1
    set_power_activity -input_ports [get_ports cmp] -activity 0.05 -duty 0.5
    set_power_activity -pins $gate -activity 0 -duty 1
    set counter_bits 0
    foreach pin [get_pins */Q] {
        set name [get_full_name $pin]
        if {[regexp {^count\[(\d)\]} $name -> bit]} {
            set_power_activity -pins $pin -activity [expr {0.5 ** $bit}] -duty 0.5
            incr counter_bits
        } elseif {![regexp {^(reset|trim)_pipe} $name]} {
            set_power_activity -pins $pin -activity 0.05 -duty 0.5
        }
    }
    if {$counter_bits != 6} {
        error "found $counter_bits of the 6 counter registers"
    }
    sta::redirect_string_begin
    report_power -digits 6
    write_report $trim_path [sta::redirect_string_end]
}

# Run a command, write its output to a log, and echo the flow's stage names
proc run_logged {log args} {
    set output [open $log w]
    set pipe [open "|$args 2>@1" r]
    fconfigure $pipe -buffering line
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^Running \S+, stage (\S+)$} $line -> stage]} {
            puts "  stage $stage"
        }
    }
    close $output
    if {[catch {close $pipe} message]} {
        error "[lindex $args 0] failed, see $log"
    }
}

# Ask the flow's Makefile for one of its variables
proc flow_variable {make name} {
    set output [exec {*}$make print-$name 2>@1]
    if {![regexp -line "^$name: (.+)\$" $output -> value]} {
        error "the flow does not give $name"
    }
    return [string trim $value]
}

proc main {} {
    set root [file dirname $::flow_dir]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set run [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    } else {
        set run [file join $root build flow]
    }
    set started [clock milliseconds]

    foreach {name default} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
        if {![info exists ::env($name)]} {
            set ::env($name) $default
        }
    }
    if {![file isfile $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME ($::env(FLOW_HOME)) does not hold OpenROAD-flow-scripts"
    }
    if {![info exists ::env(NUM_CORES)]} {
        set ::env(NUM_CORES) [exec nproc]
    }
    # Yosys's abc hangs under a long TMPDIR
    set ::env(TMPDIR) /tmp

    # Start from an empty run folder
    file delete -force $run
    file mkdir $run [file join $run read]
    set make [list make -f $::env(FLOW_HOME)/Makefile \
                  DESIGN_CONFIG=[file join $::flow_dir config.mk] WORK_HOME=$run]

    # Run the flow
    puts "flow: synthesis to routed layout on $::env(NUM_CORES) cores"
    run_logged [file join $run flow.log] {*}$make finish

    set results [flow_variable $make RESULTS_DIR]
    set logs [flow_variable $make LOG_DIR]
    set reads [file join $run read]
    set ::env(CPTRIM_RESULTS) $results
    set reader [list openroad -no_init -no_splash -threads $::env(NUM_CORES) -exit $::flow_dir/flow.tcl]

    # Time the routed block at each corner
    foreach corner {slow fast} {
        puts "flow: timing at the $corner corner"
        set ::env(CPTRIM_LIBERTY) [flow_variable $make [string toupper $corner]_LIB_FILES]
        set ::env(CPTRIM_READ) [file join $reads $corner.rpt]
        run_logged [file join $reads $corner.log] {*}$reader
    }

    # Estimate power at typical
    puts "flow: power at typical, normal mode and trim"
    set ::env(CPTRIM_LIBERTY) [flow_variable $make LIB_FILES]
    set ::env(CPTRIM_READ) [file join $reads normal.rpt]
    set ::env(CPTRIM_READ_TRIM) [file join $reads trim.rpt]
    run_logged [file join $reads power.log] {*}$reader

    set figures [flow_figures [file join $logs 5_2_route.log] $reads $::supply_volts]
    puts "flow: done in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $figures
}

# In OpenROAD, read the routed block
if {[info exists ::env(CPTRIM_READ)] && [llength [info commands read_db]] > 0} {
    load_routed
    if {[info exists ::env(CPTRIM_READ_TRIM)]} {
        report_modes $::env(CPTRIM_READ) $::env(CPTRIM_READ_TRIM)
    } else {
        report_timing $::env(CPTRIM_READ)
    }
    exit 0
}

# In tclsh, run the flow and print the figures
if {[info script] eq $::argv0} {
    if {[catch {main} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    set formats {violations %d setup_slack_ns %.3f hold_slack_ns %.3f idd_normal_ua %.1f idd_trim_ua %.1f}
    dict for {name value} $figures {
        puts "$name = [format [dict get $formats $name] $value]"
    }
}
