#!/usr/bin/env tclsh
# Whole macro in plain ngspice at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set corners {
    tt {process tt vdd 1.8  temp 27  passives nom}
    ss {process ss vdd 1.62 temp -20 passives high}
    ff {process ff vdd 1.98 temp 110 passives low}
}
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner: give tt, ss or ff"
    exit 2
}
dict with corners $corner {}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 2
}
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set vvp [file join $root build rtl cptrim_ctrl.vvp]
if {![file exists $vvp]} {
    puts stderr "$vvp is missing: run make rtl"
    exit 2
}

# Write the deck: kit models at the corner, the blocks, then the macro bench
set folder [file join $root build sim $corner]
file mkdir $folder

# Fill in the path of the compiled logic, as signoff does
set source [open [file join $root ip ctrl.sp] r]
set ctrl [string map [list {$ROOT} $root] [read $source]]
close $source
set copy [open [file join $folder ctrl.sp] w]
puts -nonewline $copy $ctrl
close $copy
set deck [open [file join $folder macro.sp] w]
puts $deck "* cptrim macro at $corner, $vdd V, $temp C"
puts $deck ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
foreach part [list parameters_fet_$process parameters_res_$passives parameters_cap_$passives \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts $deck ".include $kit/continuous/$part.spice"
}
puts $deck ".include $cells"
foreach block {cp_bias cp_core pfd repnode buffer comparator} {
    puts $deck ".include $root/ip/$block.sp"
}
puts $deck ".temp $temp"
set bench [open [file join $root benches macro.sp] r]
set text [string map [list {$ROOT} $root {../ip/ctrl.sp} [file join $folder ctrl.sp] {../ip/} "$root/ip/" {measure/} "$root/benches/measure/"] [read $bench]]
close $bench
puts $deck [regsub {\.end\s*$} $text ""]
puts $deck ".param vdd=$vdd"
puts $deck ".end"
close $deck

# Run it, passing its output through as it comes
puts "running the whole macro at $corner ($process, $vdd V, $temp C) in $folder"
cd $folder
set pipe [open "|ngspice -b macro.sp 2>@1" r]
while {[gets $pipe line] >= 0} {
    if {[regexp {^(cptrim_ctrl|macro:|trim_cycles|trim_code|best_code|code_error|best_residual|residual|idd_|Error|error)} $line]} {
        puts $line
    }
}
if {[catch {close $pipe} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
