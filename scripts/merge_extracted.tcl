#!/usr/bin/env tclsh
# Merge parallel fingers of an extracted netlist

if {$argc != 2} {
    puts stderr "usage: tclsh merge_extracted.tcl EXTRACTED.spice MERGED.spice"
    exit 2
}
lassign $argv source target

proc fail {message} {
    puts stderr "merge_extracted: $message"
    exit 1
}

# A SPICE number: digits with an optional scale suffix (Magic writes 1.03024k for a long perimeter)
proc number {text} {
    return [regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|[fpnumkgt])?$} $text]
}

proc value {text} {
    regexp -nocase {^(.*?)(meg|[fpnumkgt])?$} $text -> digits suffix
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} \
        [string tolower $suffix]]
    return [expr {$digits * $scale}]
}

# Read the lines, joining SPICE continuations
if {[catch {open $source r} file]} {fail "can't read $source"}
set lines {}
set count 0
foreach line [split [read $file] "\n"] {
    incr count
    if {[string match +* $line]} {
        if {[llength $lines] == 0} {fail "line $count continues nothing"}
        lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
    } else {
        lappend lines [list $count $line]
    }
}
close $file

# Devices in order of first appearance, keyed by model, size and nets
set header {}
set subckt ""
set ends ""
set order {}
set capacitors {}
foreach entry $lines {
    lassign $entry number line
    set text [string trim $line]
    if {$text eq "" || [string match {\**} $text]} {
        if {$subckt eq ""} {lappend header $line}
        continue
    }
    if {[catch {llength $text}]} {fail "line $number can't be read: $text"}
    set first [string tolower [lindex $text 0]]
    if {$ends ne ""} {fail "line $number follows .ends"}

    if {$first eq ".subckt"} {
        if {$subckt ne ""} {fail "line $number opens a second subcircuit"}
        if {[llength $text] < 2} {fail "line $number names no subcircuit"}
        set subckt $text
        continue
    }
    if {$subckt eq ""} {fail "line $number lies outside a subcircuit"}
    if {$first eq ".ends"} {
        set ends $text
        continue
    }

    switch -glob -- $first {
        c* {
            if {[llength $text] != 4 || ![number [lindex $text 3]]} {
                fail "line $number is not a capacitor of two nodes and a value: $text"
            }
            lappend capacitors $text
        }
        x* {
            set nodes {}
            set parameters [dict create]
            foreach token [lrange $text 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                    if {![number $value]} {fail "line $number: $key=$value is not a number"}
                    dict set parameters [string tolower $key] $value
                } elseif {[dict size $parameters]} {
                    fail "line $number has a node after its parameters"
                } else {
                    lappend nodes $token
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {[llength $nodes] < 2} {fail "line $number has no model or too few nodes"}
            foreach key {m mult nf} {
                if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                    fail "line $number is already a multiple device ($key)"
                }
                dict unset parameters $key
            }

            # sources and drains, and resistor ends, are interchangeable
            set pins $nodes
            switch -glob -- $model {
                *fet* {
                    if {[llength $nodes] != 4} {fail "line $number: a MOS needs four nodes"}
                    set pins [list [lsort [list [lindex $nodes 0] [lindex $nodes 2]]] [lindex $nodes 1] [lindex $nodes 3]]
                }
                *res* {
                    if {[llength $nodes] != 3} {fail "line $number: a resistor needs three nodes"}
                    set pins [list [lsort [lrange $nodes 0 1]] [lindex $nodes 2]]
                }
            }
            set size {}
            foreach key {w l} {
                if {[dict exists $parameters $key]} {lappend size $key=[dict get $parameters $key]}
            }
            if {[llength $size] == 0} {fail "line $number gives no size"}
            set key [list $model $size $pins]
            if {![info exists group($key)]} {
                lappend order $key
                set group($key) {}
            }
            lappend group($key) [list [lindex $text 0] $nodes $parameters]
        }
        default {
            fail "line $number is neither a device, a capacitor nor a comment: $text"
        }
    }
}
if {$subckt eq ""} {fail "no subcircuit in $source"}
if {$ends eq ""} {fail "the subcircuit is not closed"}
if {[llength $order] == 0} {fail "no devices in $source"}

# One line a group: the first finger's nodes and size, m and mult the count, junction areas
# and perimeters the mean of the fingers, each taken on the first finger's drain and source
proc merged {key members} {
    lassign [lindex $members 0] name nodes parameters
    set count [llength $members]
    set line [concat $name $nodes [lindex $key 0]]
    foreach {key value} $parameters {
        if {$key in {ad as pd ps}} {
            set sum 0.0
            foreach member $members {
                lassign $member - own values
                set field $key
                if {[lindex $own 0] ne [lindex $nodes 0]} {
                    set field [dict get {ad as as ad pd ps ps pd} $key]
                }
                if {![dict exists $values $field]} {fail "[lindex $member 0] lacks $field"}
                set sum [expr {$sum + [value [dict get $values $field]]}]
            }
            set value [format %.6g [expr {$sum / $count}]]
        }
        lappend line $key=$value
    }
    if {$count > 1} {lappend line m=$count mult=$count}
    return $line
}

set devices 0
set output $header
lappend output $subckt
foreach key $order {
    lappend output [merged $key $group($key)]
    incr devices [llength $group($key)]
}
lappend output {*}$capacitors $ends

if {[catch {open $target w} file]} {fail "can't write $target"}
puts $file [join $output "\n"]
close $file
puts "merge_extracted: $devices devices in [llength $order], [llength $capacitors] capacitors kept, in $target"
