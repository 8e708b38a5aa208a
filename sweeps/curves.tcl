#!/usr/bin/env tclsh
# Curves of the code and compliance sweeps, as datasheet plots

source [file join [file dirname [info script]] plot.tcl]

# Corner, supply and temperature of one run, from its deck
proc run_conditions {folder} {
    set file [open [file join $folder run.sp] r]
    set deck [read $file]
    close $file
    if {![regexp -line {^\.temp\s+(\S+)} $deck -> temp] ||
        ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $deck -> vdd]} {
        error "$folder: no temperature or supply in run.sp"
    }
    regsub {_(temp|vdd)_.*$} [file tail $folder] {} corner
    return [list $corner $vdd $temp]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh sweeps/curves.tcl RUN_FOLDER DOC_FOLDER"
    exit 2
}
lassign $argv runs doc
set colours {tt blue ss_cold red ff_hot darkgreen}

# tt and ff_hot lie within a few nA of each other, so tt is drawn wider beneath
set widths {tt 5 ss_cold 2 ff_hot 2}

# pin current against code, one line a corner
puts "curves: code sweeps"
set series {}
foreach corner {tt ss_cold ff_hot} {
    set points {}
    foreach row [curve_lines [file join $runs spec codes $corner run.log] curve_code] {
        lappend points {*}$row
    }
    if {[llength $points] != 128} {
        puts stderr "curves: $corner has [expr {[llength $points] / 2}] codes, not 64"
        exit 1
    }
    lappend series [list $corner [dict get $colours $corner] $points [dict get $widths $corner]]
}
plot_chart [file join $doc sweeps_code.png] "Iup - Idn against code, 0.9 V output, extracted core" \
    "code" "Iup - Idn (uA)" $series {xrange {0 64 8}}

# each current alone against output voltage at 1.62 V, hot and cold, typical silicon
puts "curves: compliance sweeps"
set series {}
foreach folder [lsort [glob -nocomplain -type d -directory [file join $runs spec compliance] *]] {
    lassign [run_conditions $folder] corner vdd temp
    if {$corner ne "tt" || abs($vdd - 1.62) > 1e-6} {
        continue
    }
    set up {}
    set down {}
    foreach row [curve_lines [file join $folder run.log] curve_output] {
        lassign $row output both up_current down_current
        lappend up $output $up_current
        lappend down $output $down_current
    }
    set shade [expr {$temp < 27 ? "blue" : "red"}]
    lappend series [list "Iup, $temp C" $shade $up]
    lappend series [list "Idn, $temp C" [expr {$temp < 27 ? "deepskyblue" : "orange"}] $down]
}
if {[llength $series] != 4} {
    puts stderr "curves: expected tt runs at 1.62 V, -20 and 110 C"
    exit 1
}
plot_chart [file join $doc sweeps_compliance.png] "Each current against output voltage, tt, 1.62 V, extracted core" \
    "output (V)" "current (uA)" $series {key bottom}
