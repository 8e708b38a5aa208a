# Model parameters from the pump's block runs, and the model's error

namespace eval model {
    variable nominal 20e-6

    # test-mode holds of benches/model_dc.sp: code, up current to the output, half cell on
    variable holds {{0 1 0} {0 1 1} {1 1 1} {3 1 1} {7 1 1} {15 1 1} {31 1 1} {63 1 1} {63 0 1}}

    # largest drift of a hold's current over its last 200 ns, in A: 0.1 % of nominal, or 0.04 fC
    # a pulse at 2 ns
    variable settle_limit 20e-9

    # pumped codes of benches/model.sp: the two ends for the overlap, and the compared codes
    variable compared_codes {4 11 18 25 32 39 46 53 60}
    variable pumped_codes [list 0 63 {*}$compared_codes]
}

# Read the lines that start with tag into lists of numbers, checking their count
proc model::lines {text tag fields} {
    set rows {}
    foreach line [split $text "\n"] {
        if {[lindex [split [string trim $line]] 0] ne $tag} continue
        set values [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $values] != $fields} {error "$tag line has [llength $values] values: $line"}
        foreach value $values {
            if {![string is double -strict $value]} {error "$tag line holds '$value': $line"}
        }
        lappend rows $values
    }
    return $rows
}

# Steady pin currents of the test-mode holds, as a list in the order of model::holds.
# Each line also gives the current 200 ns earlier, which must lie within the settle limit.
proc model::steady {text} {
    variable holds
    variable settle_limit
    set rows [lines $text steady 5]
    if {[llength $rows] != [llength $holds]} {
        error "expected [llength $holds] steady lines, got [llength $rows]"
    }
    set currents {}
    foreach row $rows hold $holds {
        lassign $row code up half current earlier
        if {[list [expr {int($code)}] [expr {int($up)}] [expr {int($half)}]] ne $hold} {
            error "steady line for code $code up $up half $half, expected $hold"
        }
        if {abs($current - $earlier) > $settle_limit} {
            error "code $code moved by [expr {($current - $earlier)*1e9}] nA over its last 200 ns"
        }
        lappend currents $current
    }
    return $currents
}

# Charge a cycle at each pumped code, as a dict; every code must come exactly once
proc model::pumped {text} {
    variable pumped_codes
    set rows [lines $text pumped 2]
    if {[llength $rows] != [llength $pumped_codes]} {
        error "expected [llength $pumped_codes] pumped lines, got [llength $rows]"
    }
    set charges {}
    foreach row $rows {
        lassign $row read charge
        set code [expr {int($read)}]
        if {$code ni $pumped_codes} {error "pumped line for code $code, which is not pumped"}
        if {[dict exists $charges $code]} {error "code $code pumped twice"}
        dict set charges $code $charge
    }
    return $charges
}

# Parameters: currents in A, overlap in s, overlap charge in C.
# The sink comes from the hold with the up current steered to the dump, the base from code 0
# without the half cell, each bit from the hold that turns it on. The overlap is the slope of
# the pumped charge from code 0 to code 63 against the current that the bits add, and the
# overlap charge is what is left at code 0.
proc model::parameters {currents charges} {
    lassign $currents bare zero
    set i_dn [expr {-[lindex $currents end]}]
    if {$i_dn <= 0} {error "sink current $i_dn A is not positive"}
    set parameters [dict create i_dn $i_dn]
    dict set parameters i_base [expr {$bare + $i_dn}]
    dict set parameters i_half [expr {$zero - $bare}]
    foreach bit {0 1 2 3 4 5} {
        set below [lindex $currents [expr {$bit + 1}]]
        set above [lindex $currents [expr {$bit + 2}]]
        dict set parameters i_bit$bit [expr {$above - $below}]
    }

    set span 0.0
    foreach bit {0 1 2 3 4 5} {set span [expr {$span + [dict get $parameters i_bit$bit]}]}
    if {$span <= 0} {error "the bits add no current"}
    set overlap [expr {([dict get $charges 63] - [dict get $charges 0])/$span}]
    if {$overlap <= 0} {error "overlap $overlap s is not positive"}
    dict set parameters t_overlap $overlap
    dict set parameters q_overlap [expr {[dict get $charges 0] - $zero*$overlap}]
    return $parameters
}

# Worst difference between transistor and model charges at the compared codes,
# in % of nominal times the overlap
proc model::error_pct {transistor model overlap} {
    variable nominal
    variable compared_codes
    if {$overlap <= 0} {error "overlap $overlap s is not positive"}
    set worst -1
    foreach code $compared_codes {
        if {![dict exists $transistor $code]} {error "no transistor charge at code $code"}
        if {![dict exists $model $code]} {error "no model charge at code $code"}
        set difference [expr {abs([dict get $transistor $code] - [dict get $model $code])}]
        if {$difference > $worst} {set worst $difference}
    }
    return [expr {100.0*$worst/($nominal*$overlap)}]
}

# Model charges from the model's simulation log, as a dict
proc model::charges {text} {
    set charges {}
    foreach row [lines $text charge 2] {
        lassign $row code charge
        dict set charges [expr {int($code)}] $charge
    }
    if {[dict size $charges] == 0} {error "the model printed no charge"}
    return $charges
}

# Printed figures: currents in uA, overlap in ns, overlap charge in fC, error in %
proc model::figures {parameters error} {
    set figures [dict create base_ua [expr {[dict get $parameters i_base]*1e6}]]
    foreach bit {0 1 2 3 4 5} {
        dict set figures bit${bit}_ua [expr {[dict get $parameters i_bit$bit]*1e6}]
    }
    dict set figures half_ua [expr {[dict get $parameters i_half]*1e6}]
    dict set figures sink_ua [expr {[dict get $parameters i_dn]*1e6}]
    dict set figures overlap_ns [expr {[dict get $parameters t_overlap]*1e9}]
    dict set figures overlap_charge_fc [expr {[dict get $parameters q_overlap]*1e15}]
    dict set figures error_pct $error
    return $figures
}
