#!/usr/bin/env tclsh
# Model against transistors at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model model.tcl]

proc fail {message} {
    puts "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {fail "$name is not set; run through signoff"}
}
set folder $::env(SIGNOFF_DIR)
set netlist $::env(SIGNOFF_NETLIST)
cd $folder

# Run a command, keep its output, and fail on a non-zero exit
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        puts $output
        fail "[lindex $args 0] failed"
    }
    return $output
}

# The extracted core flattens its inner nets with an underscore
set file [open $netlist r]
set cells [read $file]
close $file
if {[regexp {xmain_gup_out} $cells]} {
    set inner xcore.xmain_
} else {
    set inner xcore.xmain.
}

set init [open .spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $init

# Write a bench's deck at the corner and run it: the models, the blocks, then the bench
proc simulate {name} {
    global root netlist inner
    set file [open [file join $root benches $name.sp] r]
    set lines [split [read $file] "\n"]
    close $file
    set deck [open $name.run.sp w]
    puts $deck [lindex $lines 0]
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $netlist"
    puts $deck "* steering gates where their bootstraps hold them in test mode, so the bias starts settled"
    puts $deck ".ic v(${inner}gup_out)=\{0.9 + 0.85*vdd\} v(${inner}gdn_out)=\{0.9 + 0.85*vdd\}"
    puts $deck "+ v(${inner}gup_dump)=0.9 v(${inner}gdn_dump)=0.9"
    puts $deck [join [lrange $lines 1 end] "\n"]
    close $deck

    puts "model: $name at $::env(SIGNOFF_CORNER)"
    set log [run ngspice -b $name.run.sp]
    set file [open $name.log w]
    puts $file $log
    close $file
    if {[regexp -line {^Error.*$} $log message]} {fail "$name: $message"}
    return $log
}

# Test-mode currents, then the pumped charge
set log [simulate model_dc]
if {[catch {model::steady $log} currents]} {fail $currents}
set log [simulate model]
if {[catch {model::pumped $log} transistor]} {fail $transistor}
if {[catch {model::parameters $currents $transistor} parameters]} {fail $parameters}

# Simulate the model at those parameters
set image [file join $folder model.vvp]
run iverilog -g2012 -Wall -o $image -s tb_model \
    [file join $root model tb_model.sv] [file join $root model cptrim_model.sv]
set arguments {}
dict for {name value} $parameters {lappend arguments +$name=$value}
set output [run vvp -n $image {*}$arguments]
if {![regexp -line {^tb_model finished$} $output]} {fail "the model run did not finish"}
if {[catch {model::charges $output} model]} {fail $model}

# Compare, code by code
set overlap [dict get $parameters t_overlap]
puts [format "%6s %14s %14s %10s" code transistor_fc model_fc "error %"]
foreach code $model::compared_codes {
    set charge [dict get $transistor $code]
    if {![dict exists $model $code]} {fail "the model gave no charge at code $code"}
    set other [dict get $model $code]
    puts [format "%6d %14.4f %14.4f %10.4f" $code [expr {$charge*1e15}] [expr {$other*1e15}] \
        [expr {100*($charge - $other)/($model::nominal*$overlap)}]]
}
if {[catch {model::error_pct $transistor $model $overlap} error]} {fail $error}

# Figures
dict for {name value} [model::figures $parameters $error] {
    puts "$name = [format %.5f $value]"
}
